#!/usr/bin/env python3
"""ngspice run forked into twins"""

import ctypes
import json
import os
import sys
import time

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice in this process, its output collected line by line."""

    def __init__(self):
        self.lines, self.quit = [], None
        self.lib = ctypes.CDLL("libngspice.so")
        # keep the callbacks referenced for the library's lifetime
        self._print, self._exit, self._running = PRINT(self._on_print), EXIT(self._on_exit), RUNNING(self._on_running)
        self.lib.ngSpice_Init(self._print, self._print, self._exit, None, None, self._running, None)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        # the library tags each line with its stream
        for tag in ("stdout ", "stderr "):
            if line.startswith(tag):
                line = line[len(tag):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.quit = status
        return 0

    def _on_running(self, not_running, ident, user):
        return 0

    def cmd(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.quit is not None:
            raise RuntimeError(f"ngspice refused `{text}` (exit request {self.quit})")

    def run_to(self, t, first=False):
        """Run or resume until the first time point past t."""
        self.cmd(f"stop when time > {t:.12g}")
        self.cmd("run" if first else "resume")
        # Clear the stop, or the next resume halts at once
        self.cmd("delete all")

    def write_log(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


def init_commands():
    """The start-up file's lines (num_threads, OSDI), from SPICE_USERINIT_DIR or the current folder."""
    folder = os.environ.get("SPICE_USERINIT_DIR", ".")
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        raise RuntimeError(f"no .spiceinit in {folder}")
    return [ln.strip() for ln in open(path) if ln.strip() and not ln.lstrip().startswith("*")]


def close(ng, name, vectors):
    ng.cmd(f"wrdata {name}.dat {' '.join(vectors)}")
    ng.cmd("let tend = time[length(time)-1]")
    ng.cmd("print tend")
    ng.cmd("rusage all")


def branch(ng, name, body):
    """Fork a child that runs body(ng), writes NAME.log and exits; returns its pid."""
    pid = os.fork()
    if pid == 0:
        # Never return into the parent's code from the child
        code = 1
        try:
            body(ng)
            code = 0
        except Exception as exc:
            ng.lines.append(f"Error: {exc}")
        finally:
            try:
                ng.write_log(f"{name}.log")
            finally:
                os._exit(code)
    return pid


def wait_for(path, timeout):
    t0 = time.time()
    while not os.path.isfile(path):
        if time.time() - t0 > timeout:
            raise RuntimeError(f"no {path} within {timeout} s")
        time.sleep(0.5)
    return [ln.strip() for ln in open(path) if ln.strip()]


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: fork_run.py PLAN.json")
    plan = json.load(open(argv[0]))
    vectors = plan["vectors"]
    ng = Session()
    for line in init_commands() + ["set wr_singlescale", "set wr_vecnames"]:
        ng.cmd(line)
    ng.cmd(f"source {plan['deck']}")
    first = True

    # Run a short probe branch, then take the commands its reading gives
    probe = plan.get("probe")
    if probe:
        ng.run_to(probe["fork"], first=True)
        first = False
        ng.cmd("rusage all")
        ng.write_log("fork_probe.log")

        def probe_body(child):
            child.run_to(probe["until"])
            close(child, "probe", probe["vectors"])

        pid = branch(ng, "probe", probe_body)
        _, status = os.waitpid(pid, 0)
        if status != 0:
            print("fork_run: the probe branch failed", file=sys.stderr)
            return 1
        open("probe.done", "w").close()
        for command in wait_for(probe["answer"], probe.get("timeout", 600)):
            ng.cmd(command)

    # Run the shared part up to the fork
    ng.run_to(plan["fork"], first=first)
    ng.cmd("rusage all")
    ng.write_log("fork.log")
    print(f"fork_run: forked at {plan['fork']:.4g} s", flush=True)

    # Resume each branch in its own process
    pids = {}
    for name, command in plan["branches"].items():
        def body(child, name=name, command=command):
            child.cmd(command)
            child.cmd("resume")
            close(child, name, vectors)
        pids[branch(ng, name, body)] = name
    failed = [name for pid, name in pids.items() if os.waitpid(pid, 0)[1] != 0]
    if failed:
        print(f"fork_run: branch(es) {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
