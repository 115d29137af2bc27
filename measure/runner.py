"""ngspice decks through the sign-off's header and netlist"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIME_LIMIT = 900


class SimulationError(RuntimeError):
    pass


class Runner:
    """Runs the decks of one corner in one folder."""

    def __init__(self, folder, decks, header=None, netlist=None):
        self.folder = Path(folder)
        self.decks = Path(decks)
        self.header = header
        self.netlist = netlist
        self.folder.mkdir(parents=True, exist_ok=True)
        self.write_spiceinit()

    def write_spiceinit(self):
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        kit = (pdk / "libs.tech/ngspice/.spiceinit").read_text()
        kit = kit.replace("$PDK_ROOT/$PDK", str(pdk)).replace("$PDK_ROOT", str(pdk.parent))
        (self.folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")

    def write_level(self):
        """The analog level with its cells left to the sign-off netlist."""
        text = (ROOT / "circuits/alblna_analog.spice").read_text()
        kept = []
        for line in text.splitlines():
            match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1) in ("core.spice", "test_mux.spice"):
                continue
            if match:
                line = f".include {ROOT / 'circuits' / match.group(1)}"
            kept.append(line)
        (self.folder / "level.spice").write_text("\n".join(kept) + "\n")

    def deck(self, name, sweep="", kit=True):
        lines = (self.decks / name).read_text().replace("$ROOT", str(ROOT)).splitlines()
        body = "\n".join(lines[1:]).replace("* SWEEP", sweep)
        includes = f".include {self.header}\n.include {self.netlist}\n" if kit else ""
        path = self.folder / name
        path.write_text(f"{lines[0]}\n{includes}{body}\n")
        return path

    def call(self, command, log):
        with open(self.folder / log, "w") as output:
            try:
                result = subprocess.run(command, cwd=self.folder, stdout=output, stderr=subprocess.STDOUT,
                                        timeout=TIME_LIMIT)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"{command[0]} timed out, see {self.folder / log}") from None
        if result.returncode != 0:
            raise SimulationError(f"{' '.join(command)} failed, see {self.folder / log}")

    def ngspice(self, name, sweep="", kit=True):
        print(f"{self.folder.name}: running {name}", flush=True)
        deck = self.deck(name, sweep, kit)
        log = deck.with_suffix(".log").name
        self.call(["ngspice", "-b", deck.name], log)
        text = (self.folder / log).read_text()
        if re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{name}: ngspice reported an error, see {self.folder / log}")
