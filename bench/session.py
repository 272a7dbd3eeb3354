"""One ngspice process that holds a circuit and runs several analyses on it, so the kit is read once."""

import subprocess
from pathlib import Path

import sim

MARK = "larvet-session-ready"


class Session:
    """ngspice in pipe mode on NAME.sp, whose deck has no .control block; its output goes to NAME.log."""

    def __init__(self, name, text, folder=None):
        folder = Path(folder or sim.context()[2])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        self.name = f"{name}.log"
        self.log = open(folder / self.name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.send(["set noaskquit"])
        except sim.SimError:
            self.close()
            raise

    def send(self, commands):
        """Run commands in order and return what ngspice printed; an ngspice error or an early exit raises."""
        try:
            for command in [*commands, f"echo {MARK}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise sim.SimError(f"{self.name}: ngspice has exited") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise sim.SimError(f"{self.name}: ngspice exited with {self.process.wait()}")
        self.log.flush()
        text = "".join(lines)
        sim.check_log(text, self.name)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                rest = self.process.communicate("quit\n", timeout=60)[0]
            except subprocess.TimeoutExpired:
                self.process.kill()
                rest = self.process.communicate()[0]
            self.log.write(rest or "")
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

