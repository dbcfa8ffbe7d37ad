import os
import re
import subprocess

FATAL = re.compile(r"^\s*(error\b|error:|fatal)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|transient op|"
                   r"too (few|many) parameters", re.I)


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so that a mismatch sample is drawn once and kept."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=os.environ.copy())
        self.run()

    def run(self, *commands):
        self.count += 1
        mark = f"@@done {self.count}"
        for command in (*commands, f"echo {mark}"):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise SessionError(f"ngspice stopped during: {'; '.join(commands)}")
        self.log.flush()
        bad = [line.strip() for line in lines if FATAL.search(line)]
        if bad:
            raise SessionError(f"ngspice failed during {'; '.join(commands)}: {bad[0]}")
        return lines

    def values(self, *names):
        """Vectors of the current plot, as floats, in the order asked."""
        found = {}
        for line in self.run(*(f"print {name}" for name in names)):
            match = re.match(r"\s*(.+?)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match[1].lower()] = match[2]
        result = []
        for name in names:
            text = found.get(name.lower())
            if text is None:
                raise SessionError(f"ngspice printed no value for {name}")
            try:
                result.append(float(text.rstrip(",")))
            except ValueError:
                raise SessionError(f"ngspice printed {text!r} for {name}") from None
        return result

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
