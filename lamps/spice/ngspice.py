"""ngspice 45 in pipe mode: one process per corner, which loads the deck of each candidate in turn."""

import math
import os
import re
import select
import shutil
import signal
import subprocess
import time
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STAGE = re.compile(r"^LAMPS STAGE (\w+)$")
# ngspice drops a line it cannot read with no more than a warning that ends in "ignored"
ERROR = re.compile(r"error|aborted|fatal|segmentation|not parsed|ignored", re.IGNORECASE)

# Whether a candidate fails is decided by ngspice's own iteration limits in the deck. The time-out
# only catches a hung process: it counts seconds without a new line of output, and is set far
# above the slowest reply and the longest silence that the fitness has shown.
TIMEOUT = 300.0
REPLY_LINES = 20000
QUIT_WAIT = 2.0
POLL = 0.05


class SessionError(RuntimeError):
    """A session that crashed, printed an error, hung or answered in a form we cannot read."""

    def __init__(self, stage, reason):
        super().__init__(f"{stage}: {reason}")
        self.stage = stage
        self.reason = reason


class TimeOut(SessionError):
    """A process that printed nothing for longer than its time-out."""


def parse(lines, stage="session"):
    """Figures printed as name = value, each name collecting its values in order.

    Returns the figures and the last stage marker seen. An error line, or a line of the figure
    form whose value is not a number, raises SessionError at the stage where it was printed.
    """
    figures = {}
    for line in lines:
        marker = STAGE.match(line)
        if marker:
            stage = marker.group(1)
            continue
        if ERROR.search(line) and not line.startswith("ngspice "):
            raise SessionError(stage, f"ngspice said: {line.strip()}")
        found = FIGURE.match(line)
        if found:
            name, text = found.groups()
            try:
                value = float(text)
            except ValueError:
                raise SessionError(stage, f"garbled figure line: {line.strip()}") from None
            if not math.isfinite(value):
                raise SessionError(stage, f"figure is not a finite number: {line.strip()}")
            figures.setdefault(name, []).append(value)
    return figures, stage


class Session:
    """One ngspice process in pipe mode that loads its deck, and again each time the deck is rewritten."""

    def __init__(self, deck, executable="ngspice"):
        self.deck = Path(deck)
        self.folder = self.deck.parent
        self.executable = executable
        self.process = None
        self.count = 0
        self.buffer = b""
        self.reply_seconds = 0.0
        self.silence_seconds = 0.0
        self.reply_cpu = None
        self.load_cpu = None

    @property
    def alive(self):
        return self.process is not None and self.process.poll() is None

    def start(self):
        if shutil.which(self.executable) is None:
            raise SessionError("session", f"{self.executable} is not on PATH")
        if not self.deck.is_file():
            raise SessionError("session", f"no deck {self.deck}")
        self.process = subprocess.Popen(
            [self.executable, "-p"],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        self.buffer = b""
        return self.load(first=True)

    def load(self, first=False):
        """Source the deck again, in place of the circuit the session holds; a fault closes the session.

        The deck is read afresh, so that no state of an earlier circuit reaches the next one.
        """
        if not self.alive:
            raise SessionError("session", "the session is not running")
        if not self.deck.is_file():
            self.close()
            raise SessionError("session", f"no deck {self.deck}")
        commands = f"source {self.deck.name}" if first else f"destroy all\nremcirc\nsource {self.deck.name}"
        lines = self.send(commands)
        self.load_cpu, self.reply_cpu = self.reply_cpu, None
        try:
            parse(lines)
            if not any(line.startswith("Circuit: ") for line in lines):
                raise SessionError("session", f"ngspice did not load {self.deck.name}")
        except SessionError:
            self.close()
            raise
        return lines

    def run(self, commands):
        """Send one candidate's commands and return its figures; a fault closes the session."""
        if not self.alive:
            raise SessionError("session", "the session is not running")
        lines = self.send(commands)
        try:
            figures, _ = parse(lines)
        except SessionError:
            self.close()
            raise
        return figures

    def send(self, commands, timeout=None):
        self.reply_cpu = None
        self.count += 1
        sentinel = f"LAMPS END {self.count}"
        try:
            self.process.stdin.write((commands + f"\necho {sentinel}\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.close()
            raise SessionError("session", "ngspice stopped before it took the commands") from None
        try:
            return self.read_until(sentinel, TIMEOUT if timeout is None else timeout)
        except SessionError:
            self.close()
            raise

    def read_until(self, sentinel, timeout):
        start = time.monotonic()
        cpu = self.cpu_seconds()
        lines, self.buffer, self.silence_seconds = read(self.process, self.buffer, sentinel, timeout)
        self.reply_seconds = time.monotonic() - start
        self.reply_cpu = self.cpu_seconds() - cpu
        return lines

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, user and system, from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise SessionError("session", "the CPU time of ngspice cannot be read from /proc") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process is None:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(QUIT_WAIT)
            except subprocess.TimeoutExpired:
                pass
        kill(self.process)
        for stream in (self.process.stdin, self.process.stdout):
            stream.close()
        self.process = None


def read(process, buffer, sentinel, timeout):
    """Lines of a process up to the sentinel, or up to its end where the sentinel is None.

    Returns the lines, what was read past the sentinel and the longest silence in seconds. The
    stage of the last marker is kept, so that a time-out or a crash is charged to the stage that
    was running.
    """
    lines = []
    stage = "session"
    heard = time.monotonic()
    longest = 0.0
    stream = process.stdout.fileno()
    poller = select.poll()
    poller.register(stream, select.POLLIN | select.POLLHUP)
    while True:
        while b"\n" in buffer:
            raw, buffer = buffer.split(b"\n", 1)
            line = raw.decode(errors="replace").rstrip("\r")
            if sentinel is not None and line == sentinel:
                return lines, buffer, longest
            marker = STAGE.match(line)
            if marker:
                stage = marker.group(1)
            lines.append(line)
            if len(lines) > REPLY_LINES:
                raise SessionError(stage, f"more than {REPLY_LINES} lines without an answer")
        if not poller.poll(POLL * 1000):
            if time.monotonic() - heard > timeout:
                raise TimeOut(stage, f"time-out: no output for {timeout:g} s")
            continue
        chunk = os.read(stream, 65536)
        if not chunk:
            if sentinel is None:
                if buffer:
                    lines.append(buffer.decode(errors="replace"))
                return lines, b"", longest
            said = [line.strip() for line in lines if ERROR.search(line) and not line.startswith("ngspice ")]
            tail = said[0] if said else "last lines: " + " | ".join(lines[-3:])
            raise SessionError(stage, f"ngspice ended (exit {process.poll()}); {tail}")
        now = time.monotonic()
        longest = max(longest, now - heard)
        heard = now
        buffer += chunk


def kill(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def batch(deck, executable="ngspice", timeout=TIMEOUT):
    """One run of ngspice -b on a deck with its own control block; returns the figures."""
    deck = Path(deck)
    for program in ("stdbuf", executable):
        if shutil.which(program) is None:
            raise SessionError("session", f"{program} is not on PATH")

    # ngspice -b buffers its output in blocks and its errors not at all, so that an error comes
    # out ahead of the stage markers echoed before it. stdbuf keeps the output to whole lines.
    process = subprocess.Popen(
        ["stdbuf", "-oL", executable, "-b", deck.name],
        cwd=deck.parent,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        start_new_session=True,
    )
    try:
        lines, _, _ = read(process, b"", None, timeout)
    except SessionError:
        kill(process)
        raise
    finally:
        process.stdout.close()
    process.wait()
    figures, _ = parse(lines)
    if process.returncode != 0:
        raise SessionError("session", f"ngspice -b exited {process.returncode}")
    return figures
