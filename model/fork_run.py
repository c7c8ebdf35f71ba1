#!/usr/bin/env python3
"""ngspice run forked into twins"""

import ctypes
import os
import sys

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


def finish(ng, name, vectors):
    ng.cmd("resume")
    ng.cmd(f"wrdata {name}.dat {' '.join(vectors)}")
    ng.cmd("let tend = time[length(time)-1]")
    ng.cmd("print tend")
    ng.cmd("rusage all")


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: fork_run.py DECK T_FORK VECTORS NAME=COMMAND [NAME=COMMAND ...]")
    deck, t_fork, vectors = argv[0], float(argv[1]), argv[2].split(",")
    branches = [a.split("=", 1) for a in argv[3:]]
    if any(len(b) != 2 or not b[0] for b in branches):
        raise SystemExit("each branch is NAME=COMMAND")
    ng = Session()
    for line in init_commands() + ["set wr_singlescale", "set wr_vecnames"]:
        ng.cmd(line)

    # Run the shared part up to the fork
    ng.cmd(f"source {deck}")
    ng.cmd(f"stop when time > {t_fork:.12g}")
    ng.cmd("run")
    # Clear the stop, or every resume halts at once
    ng.cmd("delete all")
    ng.cmd("rusage all")
    ng.write_log("fork.log")
    print(f"fork_run: forked at {t_fork:.4g} s", flush=True)

    # Resume each branch in its own process
    pids = {}
    for name, command in branches:
        pid = os.fork()
        if pid == 0:
            code = 0
            try:
                ng.cmd(command)
                finish(ng, name, vectors)
            except RuntimeError as exc:
                ng.lines.append(f"Error: {exc}")
                code = 1
            ng.write_log(f"{name}.log")
            os._exit(code)
        pids[pid] = name
    failed = []
    for pid, name in pids.items():
        _, status = os.waitpid(pid, 0)
        if status != 0:
            failed.append(name)
    if failed:
        print(f"fork_run: branch(es) {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
