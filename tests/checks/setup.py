"""The set-up step (flow/ci/setup.sh, `make setup`): its check of the tools the image ships names
what is missing on one line (exit 2), and its Debian step calls apt-get only for what dpkg does not
list. No package is installed here: apt-get is a recorder first on PATH."""
import os
import shutil
import subprocess

SETUP = os.path.join(H.ROOT, "flow", "ci", "setup.sh")
CASES = os.path.join(H.ROOT, "tests", "cases", "setup")
LIST = os.path.join(H.ROOT, "flow", "ci", "debian.txt")


def setup(*args, env=None):
    """setup.sh with the machine's environment and env on top; PDK names a wrong kit (nokit), which
    setup.sh must not read."""
    e = dict(os.environ, PDK="nokit")
    e.update(env or {})
    return subprocess.run([SETUP, *args], capture_output=True, text=True, env=e, stdin=subprocess.DEVNULL,
                          timeout=300)


def refused(p, what):
    """Exit 2 and exactly one line on stderr; returns that line."""
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1, f"{what}: exit {p.returncode}, stderr {p.stderr!r}"
    return lines[0]


def path_without(tool, d):
    """A new folder d of symlinks to every program on PATH but `tool` (the first of each name, as PATH finds it)."""
    os.makedirs(d)
    for p in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(p):
            continue
        for n in sorted(os.listdir(p)):
            f, dst = os.path.join(p, n), os.path.join(d, n)
            if n != tool and not os.path.lexists(dst) and os.path.isfile(f) and os.access(f, os.X_OK):
                os.symlink(f, dst)
    assert shutil.which(tool, path=d) is None and shutil.which("klayout", path=d), "the PATH without one tool is wrong"
    return d


def mirror_without(src, dst, rel):
    """dst: src as symlinks, but the file src/rel is absent (the folders on its way are real folders)."""
    parts = rel.split("/")
    for depth in range(len(parts)):
        here = os.path.join(src, *parts[:depth])
        there = os.path.join(dst, *parts[:depth])
        os.makedirs(there, exist_ok=True)
        for n in os.listdir(here):
            if n != parts[depth]:
                os.symlink(os.path.join(here, n), os.path.join(there, n))
    assert not os.path.exists(os.path.join(dst, rel)) and os.path.isfile(os.path.join(src, rel))


def test_setup_tools_check():
    """With everything present the tool check passes (PDK=nokit: the kit is ihp-sg13g2 whatever $PDK
    says). One missing thing of each kind gives exit 2 and exactly one line naming it and nothing
    else: magic off PATH (a PATH of symlinks to every other program), PDK_ROOT at a folder nokit, the
    kit without its run_lvs.py, FLOW_HOME wrong, a PYTHON_EXE without the klayout module, a cargo and
    a python3 that do not run; two missing at once are named on the same one line."""
    d = H.work("setup_tools")
    good = setup("tools")
    assert good.returncode == 0 and good.stderr == "" and ": present" in good.stdout, good.stdout + good.stderr
    nomagic = path_without("magic", os.path.join(d, "bin_nomagic"))
    nokit = os.path.join(d, "nokit")
    os.makedirs(nokit)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lvs = "libs.tech/klayout/tech/lvs/run_lvs.py"
    nolvs = os.path.join(d, "pdk_nolvs")
    mirror_without(kit, os.path.join(nolvs, "ihp-sg13g2"), lvs)
    noorfs = os.path.join(d, "noorfs")
    os.makedirs(noorfs)
    broken = {}
    for tool in ("cargo", "python3"):
        broken[tool] = os.path.join(d, "broken_" + tool)
        os.makedirs(broken[tool])
        os.symlink(os.path.join(CASES, "exits_1.sh"), os.path.join(broken[tool], tool))
    nopy = os.path.join(CASES, "python_without_klayout.sh")
    path = os.environ["PATH"]
    cases = {
        "magic off PATH": ({"PATH": nomagic}, "setup: missing: magic (not on PATH)"),
        "PDK_ROOT nokit": ({"PDK_ROOT": nokit},
                           f"setup: missing: the kit ihp-sg13g2 (no folder {nokit}/ihp-sg13g2; set PDK_ROOT)"),
        "kit without run_lvs.py": ({"PDK_ROOT": nolvs},
                                   f"setup: missing: the kit's run_lvs.py (no {nolvs}/ihp-sg13g2/{lvs})"),
        "FLOW_HOME wrong": ({"FLOW_HOME": noorfs}, "setup: missing: ORFS, OpenROAD-flow-scripts "
                            f"(FLOW_HOME={noorfs} has no Makefile and platforms/ihp-sg13g2)"),
        "PYTHON_EXE without klayout": ({"PYTHON_EXE": nopy},
                                       f"setup: missing: the klayout module under PYTHON_EXE={nopy}"),
        "cargo fails": ({"PATH": broken["cargo"] + os.pathsep + path}, "setup: missing: a cargo that runs "
                        "(the one on PATH fails; with rustup and an empty HOME, set RUSTUP_HOME)"),
        "python3 fails": ({"PATH": broken["python3"] + os.pathsep + path},
                          "setup: missing: python3 3.11 or newer (the python3 on PATH is older or does not run)"),
        "magic and ORFS": ({"PATH": nomagic, "FLOW_HOME": noorfs}, "setup: missing: magic (not on PATH); ORFS, "
                           f"OpenROAD-flow-scripts (FLOW_HOME={noorfs} has no Makefile and platforms/ihp-sg13g2)"),
    }
    for what, (env, want) in cases.items():
        p = setup("tools", env=env)
        line = refused(p, what)
        assert line == want, f"{what}: {line!r}, expected {want!r}"
        assert p.stdout == "", f"{what}: printed {p.stdout!r} besides the error"
    return f"all present: exit 0; {len(cases)} planted absences each named alone on one line, exit 2"


def test_setup_debian_packages():
    """The Debian step: on this machine (set up by make setup) every package of flow/ci/debian.txt is
    installed, so --dry-run has nothing to install and a real run calls apt-get not at all (a
    recorder stands first on PATH). A planted list with one present and one missing package: --dry-run
    names that one alone; a real run calls apt-get update once, then install -y of that one alone, and
    exits 1 because dpkg still does not list it. Malformed lists, a missing list, an unknown step and
    a missing option value: exit 2, one line, no apt-get."""
    d = H.work("setup_debian")
    rec_bin = os.path.join(d, "bin")
    os.makedirs(rec_bin)
    os.symlink(os.path.join(CASES, "apt_get_recorder.sh"), os.path.join(rec_bin, "apt-get"))
    path = rec_bin + os.pathsep + os.environ["PATH"]
    assert shutil.which("apt-get", path=path) == os.path.join(rec_bin, "apt-get"), "the recorder is not first"
    record = os.path.join(d, "apt.txt")

    def calls():
        if not os.path.exists(record):
            return []
        with open(record) as f:
            out = f.read().splitlines()
        os.remove(record)
        return out

    def debian(*args):
        return setup("debian", *args, env={"PATH": path, "APT_RECORD": record})

    with open(LIST) as f:
        n = sum(1 for line in f if line.split("#")[0].strip())
    nothing = f"debian: the {n} packages of flow/ci/debian.txt are installed: nothing to install\n"
    dry = debian("--dry-run")
    assert dry.returncode == 0 and dry.stdout == nothing and calls() == [], dry.stdout + dry.stderr
    real = debian()
    assert real.returncode == 0 and real.stdout == nothing and calls() == [], \
        f"a second run must not call apt-get: {real.stdout}{real.stderr}"
    planted = os.path.join(CASES, "debian_planted_missing.txt")
    dry = debian("--dry-run", "--debian-list", planted)
    want = "debian: would run apt-get update, then apt-get install -y etchphase-planted-missing\n"
    assert dry.returncode == 0 and dry.stdout == want and calls() == [], dry.stdout + dry.stderr
    real = debian("--debian-list", planted)
    got = calls()
    assert got == ["update -q", "install -y -q etchphase-planted-missing"], f"apt-get calls: {got}"
    assert real.returncode == 1 and real.stderr == \
        "setup: apt-get exited 0 but dpkg does not list as installed: etchphase-planted-missing\n", real.stderr
    bad = {
        "bad name": (["--debian-list", os.path.join(CASES, "debian_bad_name.txt")],
                     "debian_bad_name.txt:3: 'python3_venv' is no Debian package name"),
        "two on a line": (["--debian-list", os.path.join(CASES, "debian_two_on_a_line.txt")],
                          "debian_two_on_a_line.txt:2: one package a line, not 'make git'"),
        "empty list": (["--debian-list", os.path.join(CASES, "debian_empty.txt")], "debian_empty.txt: no package named"),
        "no list": (["--debian-list", os.path.join(d, "none.txt")], "none.txt: no such file"),
        "no value": (["--debian-list"], "--debian-list needs a file"),
        "unknown step": (["debain"], "unknown argument 'debain'"),
    }
    for what, (args, want) in bad.items():
        line = refused(debian(*args), what)
        assert line.startswith("setup: ") and want in line, f"{what}: {line!r}, expected {want!r} in it"
        assert calls() == [], f"{what}: apt-get was called"
    return (f"{n} packages installed: apt-get not called (dry and real); planted missing one: update + install of "
            f"it alone, exit 1 as dpkg lacks it; {len(bad)} bad inputs exit 2 in one line")


TESTS = [test_setup_tools_check, test_setup_debian_packages]
