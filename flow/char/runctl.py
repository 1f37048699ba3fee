"""Run control of the characterisation (flow/char/char.py): its command line, checked before any
work; the lock on its output folder; one staging folder per run, from which each finished corner
replaces the previous run's corner (a failed corner goes to <corner>.failed, an interrupted one is
removed); and signals (SIGTERM, SIGINT, SIGHUP stop the ngspice sessions, keep what finished, and
exit 128 + the signal).

Errors are one line, `char: error: ...`, and exit 2 (bad input) before anything is written.
"""
import argparse
import fcntl
import json
import math
import os
import shutil
import signal
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location and its check)

PROG = os.environ.get("ETCHPHASE_PROG", "char")   # "etchphase char" when etchphase runs it


class Bad(Exception):
    """Bad input: one line, exit 2."""


def fail(msg, code=2):
    say_err(f"{PROG}: error: {msg}")
    sys.exit(code)


def say(msg):
    """A progress line on stdout; a closed pipe (char ... | head) silences it, the run goes on."""
    try:
        print(msg, flush=True)
    except (BrokenPipeError, OSError):
        try:
            sys.stdout = open(os.devnull, "w")
        except OSError:
            pass


def say_err(msg):
    try:
        print(msg, file=sys.stderr, flush=True)
    except (BrokenPipeError, OSError):
        pass


class Parser(argparse.ArgumentParser):
    """argparse with one-line errors and exit 2."""

    def error(self, message):
        fail(f"{message} (see --help)")


# ------------------------------------------------------------------ the command line

def split_list(opt, text, known=None):
    """A comma-separated list: no empty item, no repeat, every item known."""
    items = text.split(",")
    if any(not i.strip() for i in items):
        raise Bad(f"{opt} {text!r}: an empty item (a stray comma?)")
    items = [i.strip() for i in items]
    dup = sorted({i for i in items if items.count(i) > 1})
    if dup:
        raise Bad(f"{opt} {text!r}: {', '.join(dup)} given twice")
    if known is not None:
        unknown = [i for i in items if i not in known]
        if unknown:
            raise Bad(f"{opt} {text!r}: unknown {', '.join(unknown)} (known: {', '.join(known)})")
    return items


FREQ_MIN_MHZ, FREQ_MAX_MHZ = 0.1, 1000.0


def parse_freqs(text):
    out = []
    for f in split_list("--freqs", text):
        try:
            v = float(f)
        except ValueError:
            raise Bad(f"--freqs {text!r}: {f!r} is not a number (MHz)") from None
        if not math.isfinite(v) or not FREQ_MIN_MHZ <= v <= FREQ_MAX_MHZ:
            raise Bad(f"--freqs {text!r}: {f} MHz is outside {FREQ_MIN_MHZ:g} to {FREQ_MAX_MHZ:g} MHz")
        out.append(int(v) if v == int(v) else v)
    return out


def check_folder(opt, path):
    """An output folder: it may be missing (it is made), but nothing on its path may be a file."""
    p = os.path.abspath(path)
    while p and not os.path.exists(p):
        p = os.path.dirname(p)
    if p and not os.path.isdir(p):
        raise Bad(f"{opt} {path}: {p} is a file, not a folder")
    if p and not os.access(p, os.W_OK | os.X_OK):
        raise Bad(f"{opt} {path}: {p} is not writable")


def check_tools():
    if not shutil.which("ngspice"):
        raise Bad("ngspice not found on PATH (the characterisation runs in ngspice)")
    p = pdk.problem(pdk.path("libs.tech", "ngspice", ".spiceinit"),
                    pdk.path("libs.tech", "ngspice", "models", "cornerMOSlv.lib"))
    if p:
        raise Bad(p)


# ------------------------------------------------------------------ the output folder's lock

class Lock:
    """An exclusive flock on the output folder itself (no lock file to go stale: the kernel drops
    it when the process ends, however it ends). The folder is made if missing, and removed again
    if the run leaves nothing in it."""

    def __init__(self, path):
        self.path = path
        self.made = []
        p = os.path.abspath(path)
        while not os.path.exists(p):
            self.made.append(p)
            p = os.path.dirname(p)
        os.makedirs(path, exist_ok=True)
        self.fd = os.open(path, os.O_RDONLY | os.O_DIRECTORY)
        try:
            fcntl.flock(self.fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(self.fd)
            self.fd = None
            self.release()
            raise Bad(f"--out {path}: another characterisation is running into this folder (wait for it, "
                      f"or give another --out)") from None

    def release(self):
        """Unlock; remove the folders this run made if they stayed empty."""
        if getattr(self, "fd", None) is not None:
            os.close(self.fd)
            self.fd = None
        for p in self.made:
            try:
                os.rmdir(p)
            except OSError:
                break


def probe_lock(path):
    """Is the output folder free right now? (For the early check: the run takes the lock.)"""
    if not os.path.isdir(path):
        return
    fd = os.open(path, os.O_RDONLY | os.O_DIRECTORY)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise Bad(f"--out {path}: another characterisation is running into this folder (wait for it, "
                  f"or give another --out)") from None
    finally:
        os.close(fd)


# ------------------------------------------------------------------ signals and child processes

STOP = threading.Event()
STOP_SIG = []
_procs = set()
_procs_lock = threading.Lock()


def track(p):
    """Register a child (an ngspice session) so a signal stops it; one started after the signal is
    stopped at once."""
    with _procs_lock:
        _procs.add(p)
    if STOP.is_set():
        _terminate(p)
    return p


def untrack(p):
    with _procs_lock:
        _procs.discard(p)


def _terminate(p):
    try:
        p.terminate()
    except OSError:
        pass


def _on_signal(sig, _frame):
    if not STOP.is_set():
        STOP_SIG.append(sig)
        STOP.set()
        say_err(f"{PROG}: stopping on signal {signal.Signals(sig).name}: ngspice sessions ended, "
                f"finished corners kept")
    with _procs_lock:
        procs = list(_procs)
    for p in procs:
        _terminate(p)


def install_signals():
    for s in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(s, _on_signal)
    # When the parent (etchphase) dies without forwarding a signal, stop as if told to.
    try:
        import ctypes
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(1, int(signal.SIGTERM), 0, 0, 0)   # PR_SET_PDEATHSIG
        if os.getppid() == 1:                          # the parent is already gone
            os.kill(os.getpid(), signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def exit_code(default):
    return 128 + STOP_SIG[0] if STOP_SIG else default


# ------------------------------------------------------------------ staging

class Stage:
    """OUT/.run-<pid>/: each corner runs in OUT/.run-<pid>/<corner>. A finished corner replaces
    OUT/<corner> (the previous one is kept until then); a failed one is kept as OUT/<corner>.failed
    for its log; an interrupted one is removed."""

    def __init__(self, out):
        self.out = out
        self.dir = os.path.join(out, f".run-{os.getpid()}")
        if os.path.isdir(self.dir):
            shutil.rmtree(self.dir)
        os.makedirs(self.dir)
        # Staging folders of runs that died without cleaning up (the lock is ours: nobody else runs).
        for name in os.listdir(out):
            if name.startswith(".run-") and name != os.path.basename(self.dir):
                shutil.rmtree(os.path.join(out, name), ignore_errors=True)

    def run(self, corner, fn):
        """fn(staging_parent) runs the corner into staging_parent/<corner>; -> its result."""
        sd = os.path.join(self.dir, corner)
        final = os.path.join(self.out, corner)
        failed = final + ".failed"
        try:
            res = fn(self.dir)
        except BaseException as e:
            if STOP.is_set():
                shutil.rmtree(sd, ignore_errors=True)
                raise RuntimeError("stopped by a signal; the previous results (if any) are kept") from None
            if os.path.isdir(failed):
                shutil.rmtree(failed)
            if os.path.isdir(sd):
                os.replace(sd, failed)
            raise RuntimeError(str(e).replace(sd, failed)) from None
        if STOP.is_set():
            shutil.rmtree(sd, ignore_errors=True)
            raise RuntimeError("stopped by a signal; the previous results (if any) are kept")
        old = os.path.join(self.dir, corner + ".old")
        if os.path.isdir(final):
            os.replace(final, old)
        os.replace(sd, final)
        shutil.rmtree(old, ignore_errors=True)
        if os.path.isdir(failed):
            shutil.rmtree(failed)
        return res

    def close(self):
        shutil.rmtree(self.dir, ignore_errors=True)


def write_atomic(path, text):
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def write_json(path, obj):
    write_atomic(path, json.dumps(obj, indent=1))


def guard(main):
    """Run main(); an unexpected error is one line (exit 1), never a traceback."""
    try:
        return main()
    except Bad as e:
        say_err(f"{PROG}: error: {e}")
        return 2
    except KeyboardInterrupt:
        return exit_code(130)
    except SystemExit:
        raise
    except Exception as e:  # noqa: BLE001 - the one line names the failure
        say_err(f"{PROG}: error: {type(e).__name__}: {e}")
        return exit_code(1)
