"""Where the IHP SG13G2 kit is, whether it is there, and the environment the kit's tools run in.

The kit is PDK_ROOT/ihp-sg13g2 (PDK_ROOT unset or empty: /opt/pdk, as in the Makefile and the Rust
tool, src/tech.rs). The kit's tools also read $PDK: its ngspice .spiceinit builds the OSDI model
paths from $PDK_ROOT/$PDK. The machine may set PDK to another kit, so every flow runs them with
PDK=ihp-sg13g2 whatever $PDK says: env() is that environment.

    import pdk
    pdk.check("eq2.py")                        # no kit: one line on stderr, exit 2
    subprocess.run(cmd, env=pdk.env(OMP_NUM_THREADS="1"))

Run as a script (the Makefile's guard) it prints the problem in one line, or nothing when the kit
is there, and exits 0 either way.
"""
import os
import sys

NAME = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"
PDK_ROOT = os.environ.get("PDK_ROOT") or DEFAULT_ROOT
KIT = os.path.join(PDK_ROOT, NAME)
# The file that marks the kit (the Rust tool reads its rule values from it).
MARK = os.path.join(KIT, "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def path(*parts):
    """A path inside the kit: path("libs.tech", "ngspice", ".spiceinit")."""
    return os.path.join(KIT, *parts)


def problem(*files):
    """None when the kit is there (its folder, its mark, and each of `files`), else one line
    naming PDK_ROOT and the first thing missing."""
    for f in (KIT, MARK, *files):
        if not os.path.exists(f):
            root = PDK_ROOT if os.environ.get("PDK_ROOT") else f"{PDK_ROOT} (PDK_ROOT not set: the default)"
            return f"PDK_ROOT={root}: no IHP SG13G2 kit there ({f} is missing)"
    return None


def check(prog, *files):
    """Exit 2 with one line `prog: error: ...` when the kit is not there."""
    p = problem(*files)
    if p:
        print(f"{prog}: error: {p}", file=sys.stderr)
        sys.exit(2)


def env(base=None, **extra):
    """The environment for the kit's tools: `base` (default os.environ) with PDK=ihp-sg13g2,
    PDK_ROOT, and `extra`."""
    e = dict(os.environ if base is None else base)
    e.update(PDK=NAME, PDK_ROOT=PDK_ROOT)
    e.update(extra)
    return e


if __name__ == "__main__":
    print(problem() or "")
