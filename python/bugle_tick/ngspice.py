# ---------------------------------------------------------------------------
# ngspice.py  one interactive ngspice session driven from Python
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

__all__ = ["SimulationError", "Session"]

# lines that void what a command printed, as in a batch run's log
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"no circuit loaded|^Too (few|many) parameters for subcircuit",
    re.MULTILINE)
MARKER = "@@bugle_tick_done"
PROMPT = re.compile(r"^(ngspice \d+ -> )+")


class SimulationError(RuntimeError):
    """ngspice reported an error, or ended, in the middle of a session."""


class Session:
    """ngspice in pipe mode, fed one command at a time, with a full log.

    Every command is followed by an echo of a numbered marker, and its output
    is read up to that marker, so each call returns what its commands printed.
    """

    def __init__(self, folder, log_name="session.log", program="ngspice"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.count = 0
        self.process = subprocess.Popen(
            [program, "-p"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        if kind is None:
            self.finish()
        else:
            self.close()

    def command(self, *lines):
        """Run lines in order and return their output; raise on an error line."""
        self.count += 1
        marker = f"{MARKER}_{self.count}"
        for line in lines:
            if "\n" in line:
                raise ValueError(f"one command a line, not {line!r}")
            self.log.write(f"> {line}\n")
        self.log.flush()
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before {lines[0]!r}, see {self.log.name}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice ended during {lines[0]!r}, see {self.log.name}")
            # after an error ngspice prints its prompt before the echo
            if PROMPT.sub("", line).strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        found = ERROR.search("".join(PROMPT.sub("", line) for line in output))
        if found:
            raise SimulationError(
                f"ngspice: {found.group(0).strip()!r} after {lines[0]!r}, see {self.log.name}")
        return text

    def source(self, deck):
        """Load a deck as a new circuit, which becomes the current one."""
        return self.command(f"source {Path(deck).resolve()}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def finish(self):
        """Close, and raise if ngspice ended with a non-zero status."""
        code = self.close()
        if code != 0:
            raise SimulationError(f"ngspice ended with status {code}, see {self.log.name}")
