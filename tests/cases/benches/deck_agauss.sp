* Planted for tests/checks/benches.py: a deck drawing a random resistor value without `set rndseed`
* (ngspice then seeds from its process id).
* expect: deck-rng-unseeded
V1 a 0 1.2
R1 a b {agauss(1k, 50, 3)}
R2 b 0 1k
.control
op
print v(b)
.endc
.end
