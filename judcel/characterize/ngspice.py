"""ngspice 45 in pipe mode, driven one block of commands at a time."""

import os
import re
import select
import signal
import subprocess
import time
from pathlib import Path

from judcel.characterize.model import CharacterizeError

PROMPT = re.compile(r"^ngspice \d+ -> ")
TROUBLE = re.compile(r"error|fatal|failed|abort|singular|too small|not found|no such|not available|cannot|can't",
                     re.I)
FIGURE = re.compile(r"^(jc_\w+)\s*=\s*(\S+)$")


class Ngspice:
    """One ngspice process. Each block ends with an echoed marker, and a block that does not
    finish within its time-out kills the process, so a hung simulation is stopped too."""

    def __init__(self, folder, log=None, seconds=600, command=("ngspice", "-p")):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.seconds = seconds
        self.blocks = 0
        self.pending = b""
        self.transcript = open(log, "w") if log else None
        # One thread per run, so that two corners share two cores
        self.process = subprocess.Popen(list(command), cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.kill()
        if self.transcript:
            self.transcript.close()
            self.transcript = None

    def kill(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()

    def peak_mb(self):
        """Peak resident memory of the ngspice process so far."""
        try:
            status = Path(f"/proc/{self.process.pid}/status").read_text()
        except OSError:
            return float("nan")
        match = re.search(r"^VmHWM:\s+(\d+) kB", status, re.M)
        return int(match.group(1)) / 1024 if match else float("nan")

    def run(self, commands, where, seconds=None):
        """Send a block of commands and return what ngspice printed, prompts left out.
        Any line that reports trouble stops the run, naming `where`."""
        # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so the first block
        # sets num_threads before anything is loaded
        if self.blocks == 0:
            commands = ["set num_threads=1"] + list(commands)
        self.blocks += 1
        marker = f"@@ block {self.blocks}"
        text = "\n".join(list(commands) + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            raise CharacterizeError(f"ngspice is gone at {where}") from None
        seconds = seconds or self.seconds
        deadline = time.monotonic() + seconds
        printed = []
        while True:
            line = self._line(deadline, seconds, where)
            if self.transcript:
                self.transcript.write(line + "\n")
            if line.strip() == marker:
                return printed
            if PROMPT.match(line):
                continue
            if TROUBLE.search(line):
                raise CharacterizeError(f"ngspice at {where}: {line.strip()}")
            printed.append(line)

    def _line(self, deadline, seconds, where):
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            if left <= 0:
                self.kill()
                raise CharacterizeError(f"ngspice gave no answer within {seconds} s at {where}")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            if not ready:
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                raise CharacterizeError(f"ngspice stopped at {where}")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace").rstrip("\r")


def figures(lines, names, where):
    """The `jc_` figures of a block, each named exactly once; anything else that looks like one fails."""
    found = {}
    for line in lines:
        text = line.strip()
        if not text.lower().startswith("jc_"):
            continue
        match = FIGURE.match(text)
        if not match:
            raise CharacterizeError(f"unparsed line at {where}: {text!r}")
        name = match.group(1).lower()
        if name in found:
            raise CharacterizeError(f"{name} printed twice at {where}")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise CharacterizeError(f"unparsed value at {where}: {text!r}") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise CharacterizeError(f"no {', '.join(missing)} at {where}")
    return found
