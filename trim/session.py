"""An interactive ngspice session: one process, stopped and resumed between readings."""
import itertools
import subprocess


class SessionError(Exception):
    """ngspice failed, or its answer could not be read."""


class Session:
    def __init__(self, deck, folder):
        self.folder = folder
        self.count = itertools.count()
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(f"{folder}/session.log", "a")
        self.run(f"source {deck}")

    def run(self, *commands):
        """Send commands and return ngspice's output up to a marker echoed after them."""
        marker = f"SESSION_MARK_{next(self.count)}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SessionError(f"ngspice stopped taking commands: {error}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise SessionError("ngspice exited: " + " | ".join(lines[-5:]))
        for line in lines:
            lowered = line.lower()
            if "error" in lowered and "no error" not in lowered:
                raise SessionError(f"ngspice reported: {line.strip()}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        self.process.wait()
        self.log.close()
