"""Block simulations that give the model its parameters at one corner."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.step import challenge_masks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import check_cards  # noqa: E402
TWINS = 64
UNIT_SIZE = "w=1.15u l=1.15u"

# SEQUENCER TIMING
# in ns, as the sequencer launches a challenge on a falling edge and releases on the next rising one
LAUNCH = 20
HALF_PERIOD = 500
LOGIC = 1
EDGE = 0.5

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
KIT_FAULT = re.compile(r"error|timestep too small|singular matrix|aborted",
                       re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# HEADER

def corner_header(text, seed=None, vdd=None, temp=None, mismatch=False):
    """The corner's header, with the kit's mismatch sections, a seed, or another supply and temperature."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if mismatch and len(words) == 3 and words[0].lower() == ".lib" and not words[2].startswith("dio"):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif seed is not None and line.lower().startswith(".option seed"):
            # The configuration's options share this line, so only the seed is replaced
            line = re.sub(r"(?i)seed=\S+", f"seed={seed}", line, count=1)
        elif temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp:g}"
        elif vdd is not None and line.lower().startswith(".param vdd"):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    header = "\n".join(lines)
    if seed is not None and f".option seed={seed}" not in header:
        raise SimulationError("the corner header sets no seed to replace")
    return header


def read_figures(text):
    """Every "name = number" line of an ngspice log, each name with the list of its values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def simulate(folder, name, deck, needs):
    """Run one deck in batch mode and return its figures; every name in needs must be there and finite."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode} (see {folder / name}.log)")
    for line in log.splitlines():
        if KIT_FAULT.search(line) and "= " not in line:
            raise SimulationError(f"{name}: {line.strip()} (see {folder / name}.log)")
    figures = read_figures(log)
    for key in needs:
        values = figures.get(key)
        if not values or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{name}: no finite figure {key} (see {folder / name}.log)")
    return figures


def run_all(jobs, workers):
    """Run (folder, name, deck, needs) jobs in parallel; the first failure ends the model."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def deck(title, header, netlist, body):
    text = f"{title}\n{header}\n.include {netlist}\n{body}\n.end\n"

    # ngspice-45 corrupts its front end on an XSPICE card of more than 250 tokens, so the model's own
    # decks go through the build's card check too.
    for number, name, count in check_cards.long_cards(text):
        raise SimulationError(f"{title}: line {number}, A-device card {name} has {count} tokens")
    return text


# UNIT SIGMA

def unit_deck(units):
    lines = [".csparam vdd={vdd}"]
    for i in range(units):
        lines += [f"V{i} n{i} 0 dc 0 ac 1", f"X{i} n{i} 0 cap_cmim {UNIT_SIZE}"]
    lines += [".control", "ac lin 1 1e6 1e6"]
    for i in range(units):
        lines += [f"let c{i} = 1e15 * abs(imag(v{i}#branch)) / (2 * pi * 1e6)", f'echo "unit_ff = $&c{i}"']
    lines.append(".endc")
    return "\n".join(lines)


def drawn_unit_deck():
    """The drawn unit's charge into its top plate when its bottom plate swings by VDD, as sysdv reads it.

    A 2 fF bench capacitor loads the top plate. The top-plate step gives C_u when the bottom plate swings,
    and the whole top-plate load when the capacitor steps by 0.2 V with the bottom plate held, which
    takes out the top plate's own capacitance to ground.
    """
    return """.csparam vdd={vdd}
Vvcm vcm 0 0.6
xcal calt calen calen_n cald_n vdda 0 gulcap_unit
Ccal calt cals 2f
Vcals cals 0 pwl(0 0 100n 0 100.5n 0.2)
Rcal calt vcm 100G
Vcalen calen 0 {vdd}
Vcalen_n calen_n 0 0
Vcald_n cald_n_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
Rcald_n cald_n_src cald_n 1k
Vdda vdda 0 {vdd}
.control
save v(calt)
tran 0.5n 140n 0 5n
let t15 = 1e9
let t55 = 1e9
let t95 = 1e9
let t135 = 1e9
meas tran t15 find v(calt) at=15n
meas tran t55 find v(calt) at=55n
meas tran t95 find v(calt) at=95n
meas tran t135 find v(calt) at=135n
if abs(t15) < 1e8 & abs(t55) < 1e8 & abs(t95) < 1e8 & abs(t135) < 1e8
  let cload = 2e-15 * 0.2 / (t135 - t95)
  let drawn_unit_ff = 1e15 * cload * (t55 - t15) / vdd
  echo "drawn_unit_ff = $&drawn_unit_ff"
else
  echo "drawn unit: a measurement failed"
end
.endc"""


def unit_statistics(values):
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    return mean, values.std(ddof=1) / mean


# DRIVE OF THE ARRAY

def source(name, node, start, events, vdd_text="{vdd}"):
    """A PWL source with 0.5 ns edges at the event times (ns)."""
    level = start
    points = ["0", vdd_text if level else "0"]
    for time, new in events:
        if new != level:
            points += [f"{time:.4f}n", vdd_text if level else "0",
                       f"{time + EDGE:.4f}n", vdd_text if new else "0"]
            level = new
    return [f"V{name} {node} 0 pwl({' '.join(points)})"]


def pwl(name, node, start, events):
    """A source and its 1 kOhm line resistance."""
    return source(name, f"{node}_src", start, events) + [f"R{name} {node}_src {node} 1k"]


def twin_lines(g, v):
    """Each twin's EN, EN_N and D_N line through its own 1 kOhm from its group's source.

    A resistor shared by a group would put the kicks of all its lines on one node, a source
    impedance some 50 times that of one line, and the floating units' gates would move with it.
    """
    lines = ["Von on 0 {vdd}", "Voff off 0 0"]
    for i in range(TWINS):
        selected = g[i] or v[i]
        lines.append(f"Ren{i} {'on' if selected else 'en_off'} en{i} 1k")
        lines.append(f"Ren_n{i} {'off' if selected else 'en_n_off'} en_n{i} 1k")
        lines.append(f"Rd_n{i} {'d_n_g' if g[i] else 'd_n_v' if v[i] else 'on'} d_n{i} 1k")
    return lines


def array_drive(g, v, phases, stop_after):
    """Group sources for one challenge launched from the parked state, one evaluation.

    phases holds rst, cl1 and swap in ns after the rising clock edge, as the offset run reads them
    from gulcap_phase at the same corner.
    """
    launch = LAUNCH + LOGIC
    rise = LAUNCH + HALF_PERIOD
    swap = rise + phases["swap"] + LOGIC
    lines = []
    lines += pwl("RST", "rst", 1, [(rise + phases["rst"], 0)])
    lines += pwl("RSTB", "rstb", 0, [(rise + phases["rst"], 1)])
    lines += pwl("CL1", "cl1", 1, [(rise + phases["cl1"], 0)])
    lines += pwl("CL1B", "cl1b", 0, [(rise + phases["cl1"], 1)])
    lines += source("ENOFF", "en_off", 1, [(launch, 0)])
    lines += source("ENNOFF", "en_n_off", 0, [(launch, 1)])
    lines += source("DNG", "d_n_g", 1, [(swap, 0)])
    lines += source("DNV", "d_n_v", 1, [(launch, 0), (swap, 1)])
    lines += twin_lines(g, v)
    stop = rise + stop_after
    lines.append(f".csparam stop={stop}e-9")
    return lines


HARNESS = f".include {ROOT / 'bench' / 'plate_harness.spice'}"


# PARASITIC RATIO

def ratio_deck(g, v):
    """Charge sharing on both plates: the G units step up alone, then the V units step down alone.

    Each step is VDD C_group / (C_G + C_V + C_P), so their sum gives r = C_P / (C_G + C_V) without a
    unit calibration. Each is read 100 ns after its edge, about where the strobe reads the signal.
    """
    launch = LAUNCH + LOGIC
    lines = [".csparam vdd={vdd}", HARNESS]
    lines += pwl("RST", "rst", 1, [(60, 0)])
    lines += pwl("RSTB", "rstb", 0, [(60, 1)])
    lines += pwl("CL1", "cl1", 1, [(80, 0)])
    lines += pwl("CL1B", "cl1b", 0, [(80, 1)])
    lines += source("ENOFF", "en_off", 1, [(launch, 0)])
    lines += source("ENNOFF", "en_n_off", 0, [(launch, 1)])
    lines += source("DNG", "d_n_g", 1, [(100, 0)])
    lines += source("DNV", "d_n_v", 1, [(launch, 0), (210, 1)])
    lines += twin_lines(g, v)
    # pivtol as in the drift deck, for the extracted array at -40 C
    lines += """.option reltol=1e-4 pivtol=1e-18
.control
save v(ta) v(tb)
* The plates are flat where they are read, so the step may grow to 10 ns between the edges:
* a fifth of the time points, with r the same to four digits (tt, 2026-12-24).
tran 0.5n 320n 0 10n
let a0 = 1e9
let a1 = 1e9
let a2 = 1e9
let b0 = 1e9
let b1 = 1e9
let b2 = 1e9
meas tran a0 find v(ta) at=99n
meas tran a1 find v(ta) at=200n
meas tran a2 find v(ta) at=310n
meas tran b0 find v(tb) at=99n
meas tran b1 find v(tb) at=200n
meas tran b2 find v(tb) at=310n
if abs(a0) < 1e8 & abs(a1) < 1e8 & abs(a2) < 1e8 & abs(b0) < 1e8 & abs(b1) < 1e8 & abs(b2) < 1e8
  let ratio_a = vdd / ((a1 - a0) + (a1 - a2)) - 1
  let ratio_b = vdd / ((b1 - b0) + (b1 - b2)) - 1
  let g_step_mv = 1e3 * (a1 - a0)
  let v_step_mv = 1e3 * (a1 - a2)
  echo "ratio_a = $&ratio_a"
  echo "ratio_b = $&ratio_b"
  echo "g_step_mv = $&g_step_mv"
  echo "v_step_mv = $&v_step_mv"
else
  echo "ratio: a plate measurement failed"
end
.endc""".splitlines()
    return "\n".join(lines)


# RESIDUAL OFFSET

INJECTION = "Binj inj_s 0 V = {amp} * v(swap) / {vdd}"


def offset_circuit():
    """The circuit of the offset row's bench, with its include made absolute.

    The injection's amplitude comes from a source instead of a parameter, so the known input is set
    by altering the source, without the reset that parses the deck again. On seeds 1, 3, 7 and 12 at
    tt the chain offset stayed within 0.03 uV of the reset's (2026-12-24).
    """
    text = (ROOT / "bench" / "offset.sp").read_text()
    # the circuit ends where the bench takes in its shared control section
    circuit, found, _ = text.partition("\n.include offset_control.inc\n")
    if not found:
        raise SimulationError("offset: the bench's control include was not found")
    circuit = circuit.splitlines()[1:]
    if circuit.count(INJECTION) != 1:
        raise SimulationError("offset: the bench's injection source was not found")
    comp = ROOT / "spice" / "gulcap_comp.spice"
    lines = []
    for line in circuit:
        if line.startswith(".include"):
            line = f".include {comp}"
        elif line == INJECTION:
            lines.append("Vamp amp 0 0")
            line = "Binj inj_s 0 V = v(amp) * v(swap) / {vdd}"
        lines.append(line)
    return "\n".join(lines)


# The stage outputs are read where the strobe's delay node G5 enters the strobe guard's fine window
# (0.35 VDD, the guard's fine_low), about 2.8 ns before the strobe's half-crossing; up to there the
# top-plate step and the latch input stayed within 1 uV of their values 1 ns before the strobe
# (tt, seed 3, 2026-12-24). Only the first seed's first run goes on to the strobe, for the delay
# from the reading to the strobe that the drift runs need; the other runs stop just past the
# reading and skip the strobe edge and the latch's decision, which took about a third of the
# time points.
OFFSET_CONTROL = """.control
set half = $&vdd
let half = $half/2
set half = "$&half"
let fine = 0.35 * $&vdd
set fine = "$&fine"
* The first run stops a little above the reading's level, so that the reading lies inside the run.
let past = 0.4 * $&vdd
set past = "$&past"
save v(clk) v(ta) v(tb) v(swap) v(strobe) v(rst) v(cl1) v(cl3) v(xphase.g5) v(xcomp.o3p) v(xcomp.o3n)
let run_stop = tstop
set run = 0
set zero_failed = 0
repeat 2
  if $run = 1
    alter vamp dc = {probe}
  end
  if $run = 0
    if {to_strobe} = 1
      stop when v(strobe) > $half
    else
      stop when v(xphase.g5) > $past
    end
  end
  if $run = 1
    delete all
  end
  * A step of up to 4 ns between the edges (the bench's tran takes 1 ns) saved about a sixth of
  * the time points and moved the offset by less than 0.03 uV (tt, seeds 3, 7 and 12, 2026-12-24).
  tran 1n $&run_stop 0 4n
  let clk_at = 0
  let rst_at = 0
  let cl1_at = 0
  let cl3_at = 0
  let swap_at = 0
  let strobe_at = 0
  meas tran clk_at when v(clk)=$&half rise=1
  meas tran rst_at when v(rst)=$&half fall=1
  meas tran cl1_at when v(cl1)=$&half fall=1
  meas tran cl3_at when v(cl3)=$&half fall=1
  meas tran swap_at when v(swap)=$&half rise=1
  let read_at = 0
  meas tran read_at when v(xphase.g5)=$fine rise=1
  if $run = 0 & {to_strobe} = 1
    meas tran strobe_at when v(strobe)=$&half rise=1
  end
  let before_swap = swap_at - 1n
  let before_strobe = read_at
  let dab = v(ta) - v(tb)
  let d3 = v(xcomp.o3p) - v(xcomp.o3n)
  let before = 1e9
  let after = 1e9
  let latch_in = 1e9
  meas tran before find dab at=$&before_swap
  meas tran after find dab at=$&before_strobe
  meas tran latch_in find d3 at=$&before_strobe
  let step = after - before
  * A reading that G5 did not reach after SWAP is a failed measurement.
  let read_failed = 0
  if read_at <= swap_at
    let read_failed = 1
  end
  if $run = 0
    if abs(before) > 1e8 | abs(after) > 1e8 | abs(latch_in) > 1e8 | read_failed > 0
      set zero_failed = 1
    end
    if {to_strobe} = 1 & strobe_at <= read_at
      set zero_failed = 1
    end
    set step_zero = "$&step"
    set latch_zero = "$&latch_in"
    * Vectors do not outlive the plot of their run, so the phases are kept as variables.
    let phase = 1e9 * (rst_at - clk_at)
    set phase_rst = "$&phase"
    let phase = 1e9 * (cl1_at - clk_at)
    set phase_cl1 = "$&phase"
    let phase = 1e9 * (cl3_at - clk_at)
    set phase_cl3 = "$&phase"
    let phase = 1e9 * (swap_at - clk_at)
    set phase_swap = "$&phase"
    let phase = 1e9 * (read_at - clk_at)
    set phase_read = "$&phase"
    let phase = 1e9 * (strobe_at - clk_at)
    set phase_strobe = "$&phase"
  else
    * The trip point is the input step at which the latch input crosses zero, on the line
    * through the two runs.
    let gain = (latch_in - $latch_zero) / (step - $step_zero)
    let chain_offset_mv = 1e3 * ($step_zero - $latch_zero / gain)
    if $zero_failed = 0 & abs(before) < 1e8 & abs(after) < 1e8 & abs(latch_in) < 1e8 & read_failed = 0
      echo "chain_offset_mv = $&chain_offset_mv"
      echo "chain_gain = $&gain"
      echo "phase_rst_ns = $phase_rst"
      echo "phase_cl1_ns = $phase_cl1"
      echo "phase_cl3_ns = $phase_cl3"
      echo "phase_swap_ns = $phase_swap"
      echo "phase_read_ns = $phase_read"
      if {to_strobe} = 1
        echo "phase_strobe_ns = $phase_strobe"
      end
    else
      echo "offset: a measurement failed"
    end
  end
  let run_stop = read_at + 0.2n
  set run = 1
end
.endc"""


def offset_deck(probe, to_strobe=False):
    control = OFFSET_CONTROL.replace("{probe}", f"{probe:g}").replace("{to_strobe}", "1" if to_strobe else "0")
    return offset_circuit() + "\n" + control


# LATCH OFFSET
# The latch input is clamped to VCM and read, not auto-zeroed, so the StrongARM's own offset is taken
# by a search on the latch alone and divided by the chain's gain.

LATCH_DECK = """.csparam vdd={vdd}
Vdd vdda 0 {vdd}
Vp inp_s 0 0.6
Rp inp_s inp 1k
Vn inn_s 0 0.6
Rn inn_s inn 1k
Vstrobe strobe_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rstrobe strobe_s strobe 1k
Xlatch inp inn strobe lp ln vdda 0 gulcap_strongarm
Xhold ln lp dec decb vdda 0 gulcap_srlatch
XCp inp 0 cparasitic C=2f
XCn inn 0 cparasitic C=2f
XClp lp 0 cparasitic C=1f
XCln ln 0 cparasitic C=1f
.option reltol=1e-4
.control
save v(lp) v(ln)
set lo = -0.05
set hi = 0.05
set ok = 1
set run = 0
repeat 12
  if $run = 0
    set din = $hi
  end
  if $run = 1
    set din = $lo
  end
  if $run > 1
    let mid = ($lo + $hi) / 2
    set din = "$&mid"
  end
  * The inputs are altered in place, so the kit's models are not read again for each run.
  let plus = 0.6 + $din / 2
  let minus = 0.6 - $din / 2
  alter vp dc = $&plus
  alter vn dc = $&minus
  * The step stays bounded by the 20 ps print step: at 100 ps the trip points at 1.08 V moved by
  * up to 0.4 mV towards zero, while 10 ps and 5 ps agreed with 20 ps within one 0.1 mV bin
  * (tt, seed 9, 2026-12-24). The strobe rises at 0.5 ns instead of 2 ns, from the same settled
  * operating point, and the outputs are read 2.5 ns after it, as before: the trip points of seeds
  * 1, 3, 9 and 16 at 1.08 V stayed the same.
  tran 20p 3.5n
  let high = 1e9
  let low = 1e9
  meas tran high find v(lp) at=3n
  meas tran low find v(ln) at=3n
  if abs(high) > 1e8 | abs(low) > 1e8
    set ok = 0
  end
  if $run = 0 & high < low
    set ok = 0
  end
  if $run = 1 & high > low
    set ok = 0
  end
  if $run > 1
    if high > low
      set hi = $din
    else
      set lo = $din
    end
  end
  let next = $run + 1
  set run = "$&next"
end
if $ok = 1
  let trip_mv = 1e3 * ($lo + $hi) / 2
  echo "latch_trip_mv = $&trip_mv"
else
  echo "latch: the search interval does not bracket the trip point"
end
.endc"""


# ADDITIVE DRIFT

def drift_deck(g, v, phases):
    """One challenge from the parked state, read on both plates from the last clamp's release to the strobe,
    then the same challenge with G and V exchanged.

    A selector exchanges the waveforms of the G and V groups' D_N sources for the second run, so both
    runs share one parse of the extracted array and one mismatch draw. It takes a challenge whose G
    and V groups share no twin, as the exchange of (g, v) for (v, g) does then.
    """
    g = np.asarray(g, dtype=bool)
    v = np.asarray(v, dtype=bool)
    if np.any(g & v):
        raise SimulationError("drift: a twin is in both the G and the V group")
    lines = [".csparam vdd={vdd}", HARNESS]
    renamed = {"VDNG d_n_g 0 ": "VDNG d_n_g_w 0 ", "VDNV d_n_v 0 ": "VDNV d_n_v_w 0 "}
    for line in array_drive(g, v, phases, phases["strobe"] + 3):
        for old, new in renamed.items():
            if line.startswith(old):
                line = new + line[len(old):]
                renamed[old] = None
        lines.append(line)
    if any(renamed.values()):
        raise SimulationError("drift: the D_N group sources were not found in the drive")
    lines += [
        "* SELECTOR: 0 drives the challenge, 1 the challenge with G and V exchanged",
        "Vsel sel 0 0",
        "Bdng d_n_g 0 V = v(d_n_g_w) + v(sel) * (v(d_n_v_w) - v(d_n_g_w))",
        "Bdnv d_n_v 0 V = v(d_n_v_w) + v(sel) * (v(d_n_g_w) - v(d_n_v_w))"]
    rise = LAUNCH + HALF_PERIOD
    lines.append(f".csparam cl3_at={rise + phases['cl3']:.4f}e-9")
    lines.append(f".csparam strobe_at={rise + phases['strobe']:.4f}e-9")
    # At -40 C some of the extracted array's pivots fall below SPARSE's default pivtol of 1e-13, and
    # the matrix was ordered again at every factorisation: 1e-18 kept the iterations and the windows
    # to the printed digits and took a third of the time (ss_cold, seed 3, 2026-12-24).
    lines += """.option reltol=1e-4 pivtol=1e-18
.control
save v(ta) v(tb)
set run = 0
repeat 2
  tran 1n $&stop 0 10n
  let a0 = 1e9
  let a1 = 1e9
  let b0 = 1e9
  let b1 = 1e9
  meas tran a0 find v(ta) at=$&cl3_at
  meas tran a1 find v(ta) at=$&strobe_at
  meas tran b0 find v(tb) at=$&cl3_at
  meas tran b1 find v(tb) at=$&strobe_at
  if abs(a0) < 1e8 & abs(a1) < 1e8 & abs(b0) < 1e8 & abs(b1) < 1e8
    let window_mv = 1e3 * ((a1 - a0) - (b1 - b0))
    if $run = 0
      echo "window_x_mv = $&window_mv"
    else
      echo "window_swapped_mv = $&window_mv"
    end
  else
    echo "drift: a plate measurement failed"
  end
  alter vsel dc = 1
  set run = 1
end
.endc""".splitlines()
    return "\n".join(lines)


# NOISE

def noise_deck():
    """The comparator noise bench, whole."""
    lines = (ROOT / "bench" / "noise.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def masks(challenge):
    return challenge_masks(*challenge, twins=TWINS)


def workers():
    return max(1, int(os.environ.get("GULCAP_MODEL_JOBS", "3")))
