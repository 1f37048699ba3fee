// Planted for tests/checks/benches.py: Rust code drawing from the operating system's randomness.
// expect: rust-rng
pub fn order(n: usize) -> Vec<u64> {
    let mut rng = rand::thread_rng();
    (0..n).map(|_| rng.next_u64()).collect()
}
