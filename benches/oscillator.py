# ---------------------------------------------------------------------------
# oscillator.py  ngspice runs of the whole oscillator for command benches
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from bugle_tick import trim, waveform  # noqa: E402

TARGET_HZ  = 4.000e6
SKIP       = 3                  # output cycles dropped after the enable edge
TRIM_TEMP  = 27
TRIM_VDD   = 1.8
PROBE_CODE = 64
RECORD     = "2.6u"             # after SKIP: five periods near 4 MHz, one at code 0 at ss_cold


class Bench:
    """Decks that include the corner's header and netlist, run one at a time."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vref = float(os.environ["SIGNOFF_VREF"])
        self.runs = 0

    def _run(self, name, body, temp, vdd):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/spice/bugle_tick.spice",
            f".param vdd={vdd}",
            ".options num_threads=1 klu chgtol=1e-15",
            body,
            ".end", ""]))
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        if result.returncode != 0 or "Error" in text:
            raise RuntimeError(f"ngspice failed on {deck}, see {log}")
        return text

    # -----------------------------------------------------------------------
    # V-to-I current at every code
    # -----------------------------------------------------------------------
    def currents(self, temp=TRIM_TEMP, vdd=TRIM_VDD):
        body = (ROOT / "benches" / "array.sp").read_text()
        body = body[body.index("vdd   vdd"):body.index(".control")]
        body += "\n".join([
            ".control", f"set temp = {temp}", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "dc vcode 0 127 1", "let current = i(vramp)", "wrdata currents.txt current", ".endc"])
        self._run("currents", body, temp, vdd)
        data = waveform.read_wrdata(self.folder / "currents.txt", ["current"])
        return data["current"]

    # -----------------------------------------------------------------------
    # Free-running oscillator at one code
    # -----------------------------------------------------------------------
    def oscillate(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        name = f"osc_{code}_{temp:g}C_{vdd:g}V"
        body = "\n".join([
            f".param code={code}",
            f".include {ROOT}/benches/stimulus.spice",
            "vdd   vdd  0 {vdd}",
            "ven   en_s 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)",
            "ren   en_s en 1k",
            ".control",
            f"set temp = {temp}",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "save v(clk) v(xdut.ramp) v(xdut.rst)",
            f"tran 0.1n {RECORD} 0 1n",
            f"wrdata {name}.txt v(clk) v(xdut.ramp) v(xdut.rst)",
            ".endc"])
        self._run(name, body, temp, vdd)
        data = waveform.read_wrdata(self.folder / f"{name}.txt", ["v(clk)", "v(xdut.ramp)", "v(xdut.rst)"])
        time = data["time"]
        frequency = waveform.frequency(time, data["v(clk)"], vdd / 2, skip=SKIP)
        # A comparator offset below zero can turn the ramp before it reaches
        # VREF, so the dead time is taken from VREF or from 95% of the ramp's
        # peak in the second half of the record, whichever is lower.
        ramp = data["v(xdut.ramp)"]
        level = min(self.vref, 0.95 * float(np.max(ramp[time >= time[-1] / 2])))
        dead = waveform.dead_time(time, ramp, data["v(xdut.rst)"], level, vdd / 2, skip=2 * SKIP)
        return frequency, dead

    # -----------------------------------------------------------------------
    # Trim at 27 C and 1.8 V
    # -----------------------------------------------------------------------
    def trim(self):
        currents = self.currents()
        frequency, dead = self.oscillate(PROBE_CODE)
        predicted = trim.predict_code(currents, PROBE_CODE, 1 / frequency, 2 * dead, 1 / TARGET_HZ)
        cache = {PROBE_CODE: frequency}

        def measure(code):
            if code not in cache:
                cache[code] = self.oscillate(code)[0]
            return cache[code]

        # The second transient, at the predicted code, fixes the dead time and
        # the ramp gain together; the search then starts from the refitted
        # code, with both transients as known points that count against its
        # limit of ten.
        start = predicted
        if predicted != PROBE_CODE:
            refit = trim.refit_code(currents, (PROBE_CODE, 1 / frequency),
                                    (predicted, 1 / measure(predicted)), 1 / TARGET_HZ)
            if refit is not None:
                start = refit
        result = trim.search_code(measure, start, TARGET_HZ, known=list(cache.items()))
        return predicted, start, result
