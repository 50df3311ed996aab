# ---------------------------------------------------------------------------
# model_blocks.py  block simulations that set the oscillator model
# ---------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from bugle_tick import model, waveform  # noqa: E402
from bugle_tick.errors import MeasurementError  # noqa: E402
from bugle_tick.ngspice import Session  # noqa: E402

BIT_CODES    = [0] + [1 << bit for bit in range(model.BITS)]
CHECK_CODE   = model.TOP_CODE
HOLD_CODE    = 64               # code whose IOUT voltage holds the core in the ramp block
RAMP_POINTS  = 4                # bench currents, evenly spaced in 1/I
SKIP         = 2                # output periods dropped after the enable edge, as the osc bench
PERIODS      = 3                # output periods averaged after the skip
ENABLE_AT    = 20e-9
WAKE_GUESS   = 400e-9           # enable to the first ramp start, with room
C_GUESS      = 2.2e-12          # above every corner's C_EFF, for the first record only
DEAD_GUESS   = 12e-9
BENCH_OHMS   = 100e6            # Norton resistance of the bench current, against about 20 kohm at IIN

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Blocks:
    currents: dict              # code: V-to-I current into the mirror, A
    bias: dict                  # code: PBIAS, V
    ramp: list                  # (bench current A, output period s)
    parameters: model.Parameters

    def superposition_pct(self):
        """Model period at code 127 against the period from I(127) itself."""
        parameters = self.parameters
        direct = 2 * (parameters.c_eff * parameters.v_th / self.currents[CHECK_CODE] + parameters.t_dead)
        return 100.0 * (parameters.period(CHECK_CODE) / direct - 1.0)

    def ramp_residual_pct(self):
        """Largest misfit of the ramp half periods, signed, in percent."""
        parameters = self.parameters
        misfit = [100.0 * ((parameters.c_eff * parameters.v_th / current + parameters.t_dead)
                           / (period / 2) - 1.0) for current, period in self.ramp]
        return max(misfit, key=abs)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def run_deck(session, name, header, netlist, vdd, temp, body):
    """Write name.sp around body in the session's folder, source it there and
    return what it printed, also kept in name.log."""
    folder = session.folder
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd}",
        ".options num_threads=1",
        body.replace("@TEMP@", f"{temp}"),
        ".end", ""]))
    text = session.source(deck)
    (folder / f"{name}.log").write_text(text)
    return text


def printed(text, name):
    """Value of one 'name = number' line of an ngspice print."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines print {name}, expected one")
    return float(found[0])


def bits(code):
    return [(code >> bit) & 1 for bit in reversed(range(model.BITS))]


def trim_sources(code, vdd):
    """Trim pins through 1 kohm, as the oscillator benches drive them."""
    lines = []
    for bit, level in zip(reversed(range(model.BITS)), bits(code)):
        lines += [f"vt{bit}   t{bit}s 0 {level * vdd}", f"rt{bit}   t{bit}s t{bit} 1k"]
    return lines


def alter_code(code, vdd):
    return [f"alter vt{bit} dc = {level * vdd}"
            for bit, level in zip(reversed(range(model.BITS)), bits(code))]


# ---------------------------------------------------------------------------
# V-to-I current at code 0, each bit and code 127
# ---------------------------------------------------------------------------

def simulate_currents(session, header, netlist, vdd, temp):
    codes = BIT_CODES + [CHECK_CODE]
    control = [".control", "set temp = @TEMP@", "set numdgt=12"]
    for code in codes:
        control += alter_code(code, vdd)
        control += ["op", f"let current_code{code} = i(vsense)", f"let bias_code{code} = v(pbias)",
                    f"print current_code{code} bias_code{code}"]
    control.append(".endc")

    body = "\n".join([
        "vdd   vdd  0 {vdd}",
        "vref  vref_s 0 {vref}",
        "rref  vref_s vref 1k",
        "vrun  run  0 {vdd}",
        "vrunb run_b 0 0",
        *trim_sources(0, vdd),
        "",
        "* the V-to-I output reaches the mirror input through vsense",
        "xcore   vdd 0 vref iout itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core",
        "vsense  pbias iout 0",
        "vrst    rst 0 0",
        "xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror",
        "xcmp    vdd 0 ramp vref pbias run run_b 0 cmp bt_comparator",
        "vramp   ramp 0 {vref/2}",
        "",
        "* working-point hints and limits as the array bench has them",
        ".options itl1=1000 itl2=1000",
        ".nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} "
        "v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}",
        *control])
    text = run_deck(session, "model_currents", header, netlist, vdd, temp, body)

    currents = {code: printed(text, f"current_code{code}") for code in codes}
    bias = {code: printed(text, f"bias_code{code}") for code in codes}
    for code, current in currents.items():
        if not current > 0:
            raise MeasurementError(f"V-to-I current {current!r} A at code {code} is not positive")
    return currents, bias


# ---------------------------------------------------------------------------
# Ramp, comparator and reset period against a bench current
# ---------------------------------------------------------------------------

def ramp_currents(low, high, points=RAMP_POINTS):
    """Currents from high to low, evenly spaced in 1/I."""
    return [1.0 / value for value in np.linspace(1.0 / high, 1.0 / low, points)]


def first_record(current, v_th):
    period = 2 * (C_GUESS * v_th / current + DEAD_GUESS)
    return ENABLE_AT + WAKE_GUESS + (SKIP + PERIODS + 0.5) * period


def ramp_point(time, clock, current, level):
    """(mean current, output period) over the whole periods after SKIP."""
    rises = waveform.crossings(time, clock, level, "rise")
    if len(rises) < SKIP + PERIODS + 1:
        raise MeasurementError(f"{len(rises)} CLK_OUT rises, need {SKIP + PERIODS + 1}")
    period = 1.0 / waveform.frequency(time, clock, level, skip=SKIP)
    window = (time >= rises[SKIP]) & (time <= rises[-1])
    mean = float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))
    return mean, period


def simulate_ramp(session, header, netlist, vref, vdd, temp, currents, hold):
    """Output period at each bench current, highest current first.

    Only the first record is sized from a guess. Each later one is the last
    rise that the previous record needed, scaled by the ratio of currents,
    with half a period to spare; the dead time does not scale, so the scaled
    record errs long.
    """
    rises = SKIP + PERIODS + 1
    control = [".control", "set temp = @TEMP@", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=12", "save v(clk) i(vsense)"]
    names = []
    for index, current in enumerate(currents):
        name = f"model_ramp{index}"
        names.append(name)
        # The Norton resistance draws PBIAS/R beside the source, so the source
        # is lowered by that much; the fit takes the current that vsense reads.
        control.append(f"alter ibench dc = {current - hold / BENCH_OHMS:.9e}")
        if index == 0:
            control.append(f"let stop = {first_record(current, vref):.6e}")
        else:
            scale = currents[index - 1] / current
            control.append(f"let stop = {scale:.9f} * (last + 0.5 * (last - first) / {rises - 1})")
        control += ["tran 0.1n $&stop 0 1n",
                    f"wrdata {name} v(clk) i(vsense)",
                    f"meas tran first when v(clk)={vdd / 2} rise=1",
                    f"meas tran last when v(clk)={vdd / 2} rise={rises}"]
    control.append(".endc")

    body = "\n".join([
        ".options klu chgtol=1e-15",
        "vdd   vdd  0 {vdd}",
        f"ven   en_s 0 pulse(0 {{vdd}} {ENABLE_AT * 1e9:g}n 1n 1n 10u 20u)",
        "ren   en_s en 1k",
        "vref  vref_s 0 {vref}",
        "rref  vref_s vref 1k",
        *trim_sources(HOLD_CODE, vdd),
        "",
        "* The core's own output is held near its working voltage, so that the",
        "* bench current alone feeds the mirror and through it the ramp.",
        "xcore   vdd 0 vref iout_hold itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core",
        f"vhold   iout_hold 0 {hold:.6f}",
        "xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror",
        "xcmp    vdd 0 ramp vref pbias run run_b clk cmp bt_comparator",
        "xlogic  vdd 0 en cmp pbias pcas rst run run_b clk bt_clock_logic",
        "",
        "* bench current into the mirror input",
        "vsense  pbias nbench 0",
        f"ibench  nbench 0 {currents[0]:.9e}",
        f"rbench  nbench 0 {BENCH_OHMS:g}",
        "",
        "* next stage on CLK_OUT",
        "vload vload 0 {vdd}",
        "xload clk 0 0 vload vload clk_load sky130_fd_sc_hd__buf_4",
        "cwire clk 0 20f",
        *control])
    run_deck(session, "model_ramp", header, netlist, vdd, temp, body)

    ramp = []
    for name in names:
        data = waveform.read_wrdata(session.folder / name, ["v(clk)", "i(vsense)"])
        ramp.append(ramp_point(data["time"], data["v(clk)"], data["i(vsense)"], vdd / 2))
    return ramp


# ---------------------------------------------------------------------------
# Both blocks and the fit
# ---------------------------------------------------------------------------

def run_blocks(session, header, netlist, vref, vdd, temp):
    currents, bias = simulate_currents(session, header, netlist, vdd, temp)
    bench = ramp_currents(currents[0], currents[CHECK_CODE])
    ramp = simulate_ramp(session, header, netlist, vref, vdd, temp, bench, bias[HOLD_CODE])
    parameters = model.fit(currents, ramp, vref, vref)
    return Blocks(currents=currents, bias=bias, ramp=ramp, parameters=parameters)


def fit_corner(header, netlist, folder, vref, vdd, temp) -> model.Parameters:
    """Both block simulations in one ngspice session of their own, and the fit."""
    with Session(folder) as session:
        return run_blocks(session, header, netlist, vref, vdd, temp).parameters
