# ---------------------------------------------------------------------------
# oscillator.py  ngspice runs of the whole oscillator for command benches
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from bugle_tick import ngspice, trim, waveform  # noqa: E402

TARGET_HZ  = 4.000e6
SKIP       = 3                  # output cycles dropped after the enable edge
MEASURED   = 2                  # periods averaged after SKIP
TRIM_TEMP  = 27
TRIM_VDD   = 1.8
PROBE_CODE = 64
FIRST_LOOK = 0.6e-6             # first pause: two rises near 4 MHz, one at 2.5 MHz
LONGEST    = 8e-6               # stop time: six rises fit down to about 0.8 MHz


class Bench:
    """One ngspice session a run: the V-to-I table, then the whole oscillator."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vref = float(os.environ["SIGNOFF_VREF"])
        self.session = ngspice.Session(self.folder, "session.log")
        self.runs = 0
        self.loaded = None      # circuit in the session: "currents" or "osc"
        self.state = None       # (temp, vdd) of the loaded oscillator
        self.duties = {}        # duty in percent by (code, temp, vdd)

    def close(self):
        self.session.finish()

    def _load(self, name, vdd, body):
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
        self.session.source(deck)
        self.loaded = name

    # -----------------------------------------------------------------------
    # V-to-I current at every code
    # -----------------------------------------------------------------------
    def currents(self, temp=TRIM_TEMP, vdd=TRIM_VDD):
        body = (ROOT / "benches" / "array.sp").read_text()
        body = body[body.index("vdd   vdd"):body.index(".control")]
        self._load("currents", vdd, body)
        self.session.command(
            f"set temp = {temp}", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "dc vcode 0 127 1", "let current = i(vramp)", "wrdata currents.txt current",
            "destroy all")
        self.runs += 1
        data = waveform.read_wrdata(self.folder / "currents.txt", ["current"])
        return data["current"]

    # -----------------------------------------------------------------------
    # Free-running oscillator at one code
    # -----------------------------------------------------------------------
    def _oscillator(self, temp, vdd):
        if self.loaded != "osc":
            body = "\n".join([
                ".param code=0",
                f".include {ROOT}/benches/stimulus.spice",
                "vdd   vdd  0 {vdd}",
                "ven   en_s 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)",
                "ren   en_s en 1k"])
            self._load("osc", vdd, body)
            self.session.command("set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                                 "save v(clk) v(xdut.ramp) v(xdut.rst)")
            self.state = (None, vdd)
        if self.state != (temp, vdd):
            # the supplies, the trim pins' high level and the enable pulse
            # follow vdd; the deck was parsed with the first vdd
            self.session.command(
                f"set temp = {temp}",
                f"alter vdd dc = {vdd}", f"alter vtrim dc = {vdd}", f"alter vload dc = {vdd}",
                f"alter @ven[pulse] = [ 0 {vdd} 20n 1n 1n 10u 20u ]")
            self.state = (temp, vdd)

    def oscillate(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """(frequency, dead time) at one code, over MEASURED periods after SKIP.

        The transient pauses and ends once CLK_OUT has risen SKIP + MEASURED
        + 1 times, so that each record is as long as its code's period needs.
        Each pause after the first is set from the last period seen, a
        quarter period past the last rise still missing (waveform.next_pause).
        A pause adds a time point, which moves later edges by a few ps.
        """
        name = f"osc_{code}_{temp:g}C_{vdd:g}V"
        path = self.folder / f"{name}.txt"
        traces = ["v(clk)", "v(xdut.ramp)", "v(xdut.rst)"]
        needed = SKIP + MEASURED + 1
        self._oscillator(temp, vdd)
        self.session.command(
            f"alter vcode dc = {code}",
            f"stop when time > {FIRST_LOOK:g}",
            f"tran 0.1n {LONGEST:g} 0 1n")
        while True:
            self.session.command("delete all", f"wrdata {name}.txt {' '.join(traces)}")
            data = waveform.read_wrdata(path, traces)
            time = data["time"]
            rises = waveform.crossings(time, data["v(clk)"], vdd / 2, "rise")
            pause = waveform.next_pause(rises, needed, time[-1])
            if pause is None:
                break
            if time[-1] >= LONGEST * (1 - 1e-9):
                raise trim.MeasurementError(
                    f"code {code}: {len(rises)} rises of CLK_OUT in {LONGEST:g} s, need {needed}")
            self.session.command(f"stop when time > {pause:g}", "resume")
        self.session.command("destroy all")
        self.runs += 1
        frequency = waveform.frequency(time, data["v(clk)"], vdd / 2, skip=SKIP)
        self.duties[(code, temp, vdd)] = waveform.duty(time, data["v(clk)"], vdd / 2, skip=SKIP)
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
        return trim.trim(self.currents(), self.oscillate, PROBE_CODE, TARGET_HZ)
