import os
import subprocess

from .errors import BenchError
from .spice import FATAL


class Session:
    """One ngspice process in pipe mode, so that the kit's models are parsed once for many
    runs. Every command's output goes to the log and is checked as a batch log is."""

    MARK = "session_ready"

    def __init__(self, deck, folder, name):
        if "num_threads=1" not in deck:
            raise BenchError(f"deck {name} does not set num_threads=1")
        self.folder = folder
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.name = name
        self.command("set num_threads=1")

    def command(self, *lines):
        text = "\n".join(lines)
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice session {self.name} ended early") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError(f"ngspice session {self.name} ended during: {lines[0]}")
            if line.strip() == self.MARK:
                break
            output.append(line)
        output = "".join(output)
        self.log.write(output)
        self.log.flush()
        bad = [line for line in output.splitlines() if FATAL.search(line)]
        if bad:
            raise BenchError(f"ngspice failed in session {self.name}: {'; '.join(bad[:5])}")
        return output

    def cpu_seconds(self):
        """User and system CPU of the ngspice process so far."""
        try:
            fields = open(f"/proc/{self.process.pid}/stat").read().rsplit(")", 1)[1].split()
        except OSError:
            raise BenchError(f"no CPU figure for ngspice session {self.name}") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
