#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from reef_bench import ngspice  # noqa: E402
from reef_bench.signals import crossings  # noqa: E402
from reef_bench.stimulus import clock_pwl, format_pwl  # noqa: E402
from reef_bench.waveform import WaveformError, read_wrdata  # noqa: E402

# BENCH CONDITIONS
SWING = 0.2
EDGE = 60e-12
DRIVER_OHMS = 40
CLOCK_PERIOD = 1e-9
BIAS = "100u"
STEP_DT = 1e-12
STEP_AT = 1e-9
STEP_SPAN = 7e-9
NOISE_START = "100k"
NOISE_STOP = "5g"
SLICER_SOURCE_L = 6.9      # res_high_po w=2, about 1.2 kohm like the preamplifier outputs
OPPOSITE_MV = 150.0
DECISION_INPUTS_MV = (0.5, 2.0, 5.0, 20.0, 50.0)
# Every threshold lies within +-0.4 V, so 10 halvings reach the same 0.78 mV grid that 11 reached
# from +-0.8 V, and a threshold at the limit fails the run.
BISECTION_STEPS = 10
THRESHOLD_SIMULATED = tuple(range(64))
THRESHOLD_BATCH = 8
BISECTION_SPAN = 0.4

# Deskew codes simulated, each from its own operating point: taps 0, 8 and 15 at fine 0,
# fine 4 at tap 0, and code 127, which checks both the taps and the fine slope.
DESKEW_TAPS = (0, 8, 15)
DESKEW_FINE = 4
DESKEW_CHECKS = (127,)
DESKEW_SIMULATED = (0, 4, 64, 120, 127)
DESKEW_RISES = 20           # input rises at 50 ps + n ns, enough for the clkbuf duty loop to settle
LOADED_RISES = 8            # CLK rises at the end of a run that must be one period apart
STOP_MARGIN = 1.5e-9        # past the guessed delay of the last rise, so that its CLK rise is in the run
DESKEW_DELAY_GUESS = 1.3e-9  # code 0, and 16 ps more for each code step, to size each run
FRONT_SETTLE = 60e-9
CLOCK_PHASE = 0.3e-9
SETTLE_CYCLES = 6
SETTLE_TOLERANCE = 1e-12
REPEAT_TOLERANCE = 1e-12
CONSTRUCTION_TOLERANCE = 3e-12

RESULT_LINE = re.compile(r"^result\s+(\S+)(?:\s+(\S*))?\s*$")


class CharacterisationError(Exception):
    pass


# RUNNING NGSPICE

def run_deck(folder, name, text):
    """Write name.sp, run it, return (cpu seconds, log text) or raise with the reason."""
    (folder / f"{name}.sp").write_text(text)
    try:
        cpu, log_text = ngspice.run(folder, f"{name}.sp", f"{name}.log")
    except ngspice.NgspiceError as error:
        raise CharacterisationError(str(error)) from None
    print(f"characterise: {name}.sp took {cpu:.1f} CPU seconds", file=sys.stderr)
    return cpu, log_text


def check_log(text, returncode, deck):
    try:
        ngspice.check_log(text, returncode, deck)
    except ngspice.NgspiceError as error:
        raise CharacterisationError(str(error)) from None


def read_results(text, names, deck):
    """Values of 'result NAME VALUE' lines. Every name must be present, once, and finite."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise CharacterisationError(f"{deck}: result {name} printed twice")
        found[name] = value or ""
    values = {}
    for name in names:
        if name not in found:
            raise CharacterisationError(f"{deck}: measure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise CharacterisationError(f"{deck}: measure {name} is not a number "
                                        f"({found[name]!r})") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{deck}: measure {name} is not finite")
        values[name] = value
    return values


def read_waves(path, probes, stop, deck):
    """Waveforms of a wrdata file whose header must name exactly the vectors of probes
    (a mapping of names to vectors, or a list of vectors that serve as their own names)."""
    if not isinstance(probes, dict):
        probes = {vector: vector for vector in probes}
    try:
        waves = read_wrdata(path, probes)
    except WaveformError as error:
        raise CharacterisationError(f"{deck}: {error}") from None
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise CharacterisationError(f"{deck}: waveform ends at {waves['time'][-1] * 1e9:.3f} ns, "
                                    f"before {stop * 1e9:.3f} ns")
    return waves


# MEASUREMENTS

CLOCK_FRONT_PROBES = {"source": "v(clock_source,mid)", "front": "v(xclk.outp,xclk.outn)",
                      "clk_dist": "v(clk_dist)"}
DESKEW_PROBES = {"dist": "v(dist)", "clk": "v(clk)", "clkb": "v(clkb)"}

def step_response(time, values, step_at, span, dt):
    """Samples from step_at to step_at + span at dt, less the value at step_at."""
    count = int(round(span / dt))
    if time[0] > step_at or time[-1] < step_at + (count - 1) * dt * (1 - 1e-9):
        raise CharacterisationError(
            f"step response needs {step_at * 1e9:g} to {(step_at + span) * 1e9:g} ns, "
            f"waveform covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    grid = step_at + np.arange(count) * dt
    samples = np.interp(grid, time, values)
    return samples - samples[0]


def pulse_peak(step, unit_interval_samples):
    """Largest value of the one-UI pulse response built from a step response."""
    delayed = np.concatenate((np.zeros(unit_interval_samples), step[:-unit_interval_samples]))
    return float(np.max(step - delayed))


def signed_trim(code):
    if not 0 <= code < 64:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    magnitude = code & 31
    return -magnitude if code & 32 else magnitude


def trim_summary(thresholds):
    """LSB and the smaller one-sided range of a 64-entry threshold table (mV)."""
    if len(thresholds) != 64:
        raise ValueError(f"{len(thresholds)} thresholds, expected 64")
    by_value = {signed_trim(code): thresholds[code] for code in range(64)}
    lsb = (by_value[31] - by_value[-31]) / 62
    zero = (thresholds[0] + thresholds[32]) / 2
    span = min(by_value[31] - zero, zero - by_value[-31])
    return lsb, span


def threshold_table(measured, span, steps):
    """The 64-code table, every code measured and none at the end of its search.

    The trim is not symmetric about code 0 at every corner (code 48 lay 13 mV inside the
    mirror of code 16 at ss), so negative codes are measured, not mirrored.
    """
    limit = span * (1 - 2.0 ** -steps)
    for code in range(64):
        if code not in measured:
            raise CharacterisationError(f"threshold of code {code} was not measured")
        if abs(measured[code]) >= limit:
            raise CharacterisationError(f"threshold of code {code} lies at the search limit "
                                        f"of {span:g} mV")
    return [measured[code] for code in range(64)]


def decision_time(time, clock, output, level, edge_index, direction, limit):
    """Clock rising edge number edge_index to the next output crossing in direction.

    Returns None if the output does not cross within limit of the clock edge.
    """
    edges = crossings(time, clock, level, +1)
    if len(edges) <= edge_index:
        raise CharacterisationError(f"clock has {len(edges)} rising edges, "
                                    f"needs {edge_index + 1}")
    edge = edges[edge_index]
    moves = crossings(time, output, level, direction)
    after = moves[(moves > edge) & (moves <= edge + limit)]
    return float(after[0] - edge) if len(after) else None


def latest_before(events, times):
    """For each time, the latest event at or before it (nan where there is none)."""
    events = np.asarray(events, dtype=float)
    index = np.searchsorted(events, times, side="right") - 1
    result = np.full(len(times), np.nan)
    valid = index >= 0
    result[valid] = events[index[valid]]
    return result


def settled(values, count, tolerance, what):
    """Mean of the last count values, which must agree within tolerance."""
    tail = np.asarray(values[-count:], dtype=float)
    if len(tail) < count:
        raise CharacterisationError(f"{what}: {len(tail)} cycles, needs {count}")
    spread = float(np.max(tail) - np.min(tail))
    if spread > tolerance:
        raise CharacterisationError(f"{what} not settled: moves {spread * 1e12:.2f} ps "
                                    f"over the last {count} cycles")
    return float(np.mean(tail))


# DECK PIECES

def include_lines(settings, *extra):
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


def control(body):
    # ngspice falls back to a transient operating point when stepping fails. The zero step of
    # optran switches that off, so every deck starts from a true DC operating point or fails.
    # noinit keeps the initial solution out of the log.
    lines = [".options noinit", ".control",
             "set num_threads=1", "optran 1 1 1 0 1n 0", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10", body, ".endc", ".end", ""]
    return "\n".join(lines)


def step_pwl(at, low, high):
    return (f"PWL(0 {low:g} {(at - EDGE / 2) * 1e12:.3f}p {low:g} "
            f"{(at + EDGE / 2) * 1e12:.3f}p {high:g})")


def trim_nodes(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))


FRONT_END = f"""* DATA FRONT END
* Driver resistors, channel, pad, replica, preamplifier and both slicers as in lane.spice, with
* the slicer clocks held low. Each neighbour's far end is the lane deck's 45 ohm and 200 fF.
.subckt data_front victim_source left_source right_source outp outn ibias vdd mid
rvictim victim_source victim_near {DRIVER_OHMS}
rleft left_source left_near {DRIVER_OHMS}
rright right_source right_near {DRIVER_OHMS}
xchannel left_near victim_near right_near left_far pad_data right_far 0 channel3
rterm_left left_far mid 45
cterm_left left_far 0 200f
rterm_right right_far mid 45
cterm_right right_far 0 200f
xpad pad_data vdd 0 pad
xreplica ref vdd 0 replica
xpreamp pad_data ref outp outn ibias vdd 0 preamp
cwire_outp outp 0 15f   $ estimated wire, as in lane.spice
cwire_outn outn 0 15f   $ estimated wire, as in lane.spice
xslicer_even outp outn 0 q_even qb_even 0 0 0 0 0 0 vdd 0 slicer
xslicer_odd outp outn 0 q_odd qb_odd 0 0 0 0 0 0 vdd 0 slicer
.ends data_front
"""


def clock_buffer(name, source, output):
    return (f"x{name}_1n {name}_n {source} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1\n"
            f"x{name}_1p {name}_n {source} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 mult=1\n"
            f"x{name}_2n {output} {name}_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1\n"
            f"x{name}_2p {output} {name}_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 mult=1\n")


def slicer_source(name, node, level_source):
    return (f"x{name} {level_source} {node} 0 sky130_fd_pr__res_high_po "
            f"w=2 l={SLICER_SOURCE_L} m=1 mult=1\n")


# IDLE LEVEL AND NOISE

def noise_deck(settings):
    return f"""REEF characterisation, idle level and preamplifier output noise

{include_lines(settings, "benches/channel.spice")}

{FRONT_END}
* SUPPLIES
vdd vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* DRIVERS AT VDD/2
vvictim victim_source mid dc 0 ac 1
vleft left_source mid dc 0
vright right_source mid dc 0
ibias vdd ibias {BIAS}
xfront victim_source left_source right_source outp outn ibias vdd mid data_front

""" + control(f"""op
let idle = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
echo "result idle_output $&idle"
echo "result common_mode $&common"
noise v(outp, outn) vvictim dec 20 {NOISE_START} {NOISE_STOP}
setplot noise2
let total = onoise_total
echo "result noise_rms $&total"
""")


# STEP RESPONSES

def front_deck(settings, stop):
    low, high = -SWING / 2, SWING / 2
    return f"""REEF characterisation, victim and neighbour step responses at the slicer input

{include_lines(settings, "benches/channel.spice")}

{FRONT_END}
* SUPPLIES
vdd vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* DRIVERS
* One copy steps the victim and one copy steps the left neighbour, every other driver is low.
* The channel is symmetric, so the right neighbour gives the same response.
vlow low mid {low:g}
vvictim victim_step mid {step_pwl(STEP_AT, low, high)}
vleft left_step mid {step_pwl(STEP_AT, low, high)}
ibias_victim vdd ibias_victim {BIAS}
ibias_neighbour vdd ibias_neighbour {BIAS}
xvictim victim_step low low victim_outp victim_outn ibias_victim vdd mid data_front
xneighbour low left_step low neighbour_outp neighbour_outn ibias_neighbour vdd mid data_front

""" + control(f"""tran 5p {stop * 1e9:g}n 0 5p
wrdata front_waves.txt v(victim_outp) v(victim_outn) v(neighbour_outp) v(neighbour_outn)
""")


# CLOCK INPUT LOADS

def load_deck(settings, common_mode):
    return f"""REEF characterisation, clock and data input charge of slicer, div4 and demux4

{include_lines(settings)}

* SUPPLIES
vdd vdd 0 {{vdd}}
vcommon common 0 {common_mode:.6f}

* CLOCK AND DATA
vclock clock_source 0 pulse(0 {{vdd}} 0.2n 60p 60p 440p 1n)
{clock_buffer("clock", "clock_source", "clock")}{clock_buffer("data", "clock_source", "data")}
* PINS
vslicer_pin clock slicer_clock 0
vdiv_pin clock div_clock 0
vdemux_pin clock demux_clock 0
vdata_pin data demux_data 0
xslicer common common slicer_clock q qb 0 0 0 0 0 0 vdd 0 slicer
xdiv div_clock vdd div2 word_clk load vdd 0 div4
xdemux demux_data demux_clock 0 q0 q1 q2 q3 vdd 0 demux4

""" + control("""tran 10p 2.2n 0 10p
meas tran slicer_rise integ i(vslicer_pin) from=1.1n to=1.6n
meas tran slicer_fall integ i(vslicer_pin) from=1.6n to=2.1n
meas tran div_rise integ i(vdiv_pin) from=1.1n to=1.6n
meas tran div_fall integ i(vdiv_pin) from=1.6n to=2.1n
meas tran demux_rise integ i(vdemux_pin) from=1.1n to=1.6n
meas tran demux_fall integ i(vdemux_pin) from=1.6n to=2.1n
meas tran data_rise integ i(vdata_pin) from=1.1n to=1.6n
meas tran data_fall integ i(vdata_pin) from=1.6n to=2.1n
let supply = v(vdd)[0]
let slicer_clock = (slicer_rise - slicer_fall) / (2 * supply)
let div_clock = (div_rise - div_fall) / (2 * supply)
let demux_clock = (demux_rise - demux_fall) / (2 * supply)
let demux_data = (data_rise - data_fall) / (2 * supply)
echo "result slicer_clock $&slicer_clock"
echo "result div_clock $&div_clock"
echo "result demux_clock $&demux_clock"
echo "result demux_data $&demux_data"
""")


# SLICER THRESHOLD

def threshold_deck(settings, common_mode, data_load, codes):
    parts = []
    update = []
    read = []
    report = []
    for index, code in enumerate(codes):
        parts.append(clock_buffer(f"clock{index}", "clock_source", f"clock{index}"))
        parts.append(f"vp{index} level_p{index} common dc 0\n")
        parts.append(f"vn{index} level_n{index} common dc 0\n")
        parts.append(slicer_source(f"rp{index}", f"inp{index}", f"level_p{index}"))
        parts.append(slicer_source(f"rn{index}", f"inn{index}", f"level_n{index}"))
        parts.append(f"cwire_p{index} inp{index} 0 15f\ncwire_n{index} inn{index} 0 15f\n")
        parts.append(f"xslicer{index} inp{index} inn{index} clock{index} q{index} qb{index} "
                     f"{trim_nodes(code)} vdd 0 slicer\n")
        parts.append(f"cq{index} q{index} 0 {data_load:.4g}\n")
        update.append(f"let half = middle[{index}] / 2\nalter vp{index} = $&half\n"
                      f"let half = -half\nalter vn{index} = $&half")
        read.append(f"let decision = v(q{index})[final] - v(qb{index})[final]\n"
                    f"if decision > 0\n  let high[{index}] = middle[{index}]\nelse\n"
                    f"  let low[{index}] = middle[{index}]\nend")
        report.append(f"let value = (low[{index}] + high[{index}]) / 2\n"
                      f"echo \"result threshold{code} $&value\"")
    count = len(codes)
    newline = "\n"
    return f"""REEF characterisation, slicer threshold against trim code

{include_lines(settings)}

* SUPPLIES
vdd vdd 0 {{vdd}}
vcommon common 0 {common_mode:.6f}

* CLOCK
* One rising edge after a true operating point with the clock low. Each slicer has its own
* two-inverter buffer, so every clock pin sees the same edge.
vclock clock_source 0 pulse(0 {{vdd}} 0.2n 60p 60p 2n 4n)

* SLICERS
* Each slicer sits at its own trim code behind kit resistors of about the preamplifier
* output resistance and the lane's wire, with the level set by vp and vn about the
* measured common mode.
{"".join(parts)}
""" + control(f"""let low = 0 * vector({count}) - {BISECTION_SPAN}
let high = 0 * vector({count}) + {BISECTION_SPAN}
let step = 0
while step < {BISECTION_STEPS}
setplot const
let middle = (low + high) / 2
{newline.join(update)}
tran 10p 0.75n 0 10p
let final = length(time) - 1
{newline.join(read)}
destroy all
let step = step + 1
end
setplot const
{newline.join(report)}
""")


# DECISION TIME

def decision_deck(settings, common_mode, threshold, data_load, stop):
    parts = []
    probes = []
    for index, (magnitude, sign) in enumerate(decision_cases()):
        level = threshold + sign * magnitude * 1e-3
        opposite = threshold - sign * OPPOSITE_MV * 1e-3
        half_open, half_level = opposite / 2, level / 2
        move = f"PWL(0 {{}} 0.85n {{}} 0.91n {{}})"
        parts.append(clock_buffer(f"clock{index}", "clock_source", f"clock{index}"))
        parts.append(f"vp{index} level_p{index} common "
                     + move.format(f"{half_open:.6g}", f"{half_open:.6g}", f"{half_level:.6g}") + "\n")
        parts.append(f"vn{index} level_n{index} common "
                     + move.format(f"{-half_open:.6g}", f"{-half_open:.6g}", f"{-half_level:.6g}")
                     + "\n")
        parts.append(slicer_source(f"rp{index}", f"inp{index}", f"level_p{index}"))
        parts.append(slicer_source(f"rn{index}", f"inn{index}", f"level_n{index}"))
        parts.append(f"cwire_p{index} inp{index} 0 15f\ncwire_n{index} inn{index} 0 15f\n")
        parts.append(f"xslicer{index} inp{index} inn{index} clock{index} q{index} qb{index} "
                     f"0 0 0 0 0 0 vdd 0 slicer\n")
        parts.append(f"cq{index} q{index} 0 {data_load:.4g}\n")
        probes += [f"v(clock{index})", f"v(q{index})"]
    return f"""REEF characterisation, slicer decision time after an opposite decision

{include_lines(settings)}

* SUPPLIES
vdd vdd 0 {{vdd}}
vcommon common 0 {common_mode:.6f}

* CLOCK
vclock clock_source 0 pulse(0 {{vdd}} 0.2n 60p 60p 440p 1n)

* SLICERS
* The first edge decides a full-swing input of the opposite sign. The input then moves, while
* the clock is low, to a static level the given distance past the trim-zero threshold.
{"".join(parts)}
""" + control(f"""tran 4p {stop * 1e9:g}n 0 4p
wrdata decision_waves.txt {" ".join(probes)}
"""), probes


def decision_cases():
    return [(magnitude, sign) for magnitude in DECISION_INPUTS_MV for sign in (+1, -1)]


# CLOCK PATH

def clock_front_deck(settings, stop):
    clock = clock_pwl(CLOCK_PERIOD, CLOCK_PHASE, EDGE, SWING, stop)
    return f"""REEF characterisation, forwarded clock from the far-end driver to clk_dist

{include_lines(settings, "circuits/clkslice.spice", "benches/channel.spice")}

* SUPPLIES
vdd vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* FORWARDED CLOCK
* The clock starts at its mean level, as in the lane deck, and the receiver settles within
* the run. Its neighbours on the package are quiet drivers at VDD/2.
vclock clock_source mid PWL(
{format_pwl(clock)})
rclock clock_source clock_near {DRIVER_OHMS}
rquiet_left mid quiet_left_near {DRIVER_OHMS}
rquiet_right mid quiet_right_near {DRIVER_OHMS}
xchannel quiet_left_near clock_near quiet_right_near quiet_left_far pad_clk quiet_right_far 0 channel3
rterm_quiet_left quiet_left_far mid 45
cterm_quiet_left quiet_left_far 0 200f
rterm_quiet_right quiet_right_far mid 45
cterm_quiet_right quiet_right_far 0 200f

* CLOCK SLICE
* The lane's own deskew input is the same 5 fF estimate that clkslice puts on every other tap.
ibias vdd ibias {BIAS}
vlogic_reset logic_reset 0 {{vdd}}
xclk pad_clk ibias clk_dist logic_clk logic_reset clock_present vdd 0 clkslice
cload_deskew clk_dist 0 5f
cload_logic_clk logic_clk 0 5f
cload_clock_present clock_present 0 5f

""" + control(f"""tran 10p {stop * 1e9:g}n 0 10p
wrdata clock_front_waves.txt v(clock_source,mid) v(xclk.outp,xclk.outn) v(clk_dist)
""")


def measure_clock_front(waves, vdd):
    """Settled delay from the driver edge to clk_dist, its high time and edge times."""
    time = waves["time"]
    level = vdd / 2
    source = crossings(time, waves["source"], 0.0, +1)
    front = crossings(time, waves["front"], 0.0, +1)
    rise = crossings(time, waves["clk_dist"], level, +1)
    fall = crossings(time, waves["clk_dist"], level, -1)
    rise = rise[rise > CLOCK_PERIOD]
    if len(rise) < SETTLE_CYCLES + 1:
        raise CharacterisationError(f"clk_dist has {len(rise)} rising edges")

    # Each hop is shorter than a clock period: channel and preamplifier, then clkrx and wire.
    cause = latest_before(source, latest_before(front, rise[:-1]))
    if np.any(np.isnan(cause)):
        raise CharacterisationError("clk_dist rises before the clock driver")
    delay = settled(rise[:-1] - cause, SETTLE_CYCLES, SETTLE_TOLERANCE, "clk_dist delay")
    high = [first_after(fall, edge) - edge for edge in rise[:-1]]
    high = settled(high, SETTLE_CYCLES, SETTLE_TOLERANCE, "clk_dist high time")
    last = rise[-2]
    return {"delay": delay, "high": high,
            "rise_time": edge_time(time, waves["clk_dist"], vdd, last, +1),
            "fall_time": edge_time(time, waves["clk_dist"], vdd, first_after(fall, last), -1)}


def edge_time(time, values, vdd, at, direction):
    """20 to 80 % time of the edge that crosses VDD/2 at time at."""
    low = crossings(time, values, 0.2 * vdd, direction)
    high = crossings(time, values, 0.8 * vdd, direction)
    start, end = (low, high) if direction > 0 else (high, low)
    before = start[start <= at]
    after = end[end >= at]
    if not len(before) or not len(after):
        raise CharacterisationError(f"no whole edge at {at * 1e9:.3f} ns")
    return float(after[0] - before[-1])


def code_levels(code):
    return {f"vd{bit}": "vdd" if (code >> bit) & 1 else "0" for bit in range(7)}


def deskew_input_rises():
    return [50e-12 + index * CLOCK_PERIOD for index in range(DESKEW_RISES)]


def deskew_stop(code):
    return deskew_input_rises()[-1] + DESKEW_DELAY_GUESS + code * 16e-12 + STOP_MARGIN


def deskew_stimulus(vdd):
    """PWL points of the bench clock, which the two bench inverters pass on unchanged."""
    points = [(0.0, 0.0)]
    for rise in deskew_input_rises():
        fall = rise + CLOCK_PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def deskew_deck(settings, loads, codes, vdd):
    clk_load = loads["slicer_clock"] + loads["div_clock"] + loads["demux_clock"]
    clkb_load = loads["slicer_clock"] + loads["demux_clock"]
    wire = []
    node = "wire0"
    for section in range(1, 17):
        end = "dist" if section == 16 else f"wire{section}"
        wire.append(f"rwire{section} {node} {end} 9.375\ncwire{section} {end} 0 18.75f")
        if section < 16:
            wire.append(f"clane{section} {end} 0 5f")
        node = end
    runs = []
    for code in codes:
        levels = code_levels(code)
        runs.append("\n".join(f"alter {name} = {'$&supply' if level == 'vdd' else 0}"
                              for name, level in levels.items()))
        runs.append(f"tran 10p {deskew_stop(code) * 1e9:g}n 0 10p\n"
                    f"wrdata deskew{code}_waves.txt v(dist) v(clk) v(clkb)\ndestroy all")
    newline = "\n"
    return f"""REEF characterisation, deskew line and clkbuf at the simulated codes

{include_lines(settings)}

* SUPPLIES
vdd vdd 0 {{vdd}}

* DISTRIBUTION
* A bench copy of the clkrx wire driver and of the distribution wire in clkslice.spice, so
* the deskew input sees the edge of clk_dist. The run ends well after the last CLK rise, which
* pairs it with the last input rise and gives the delay in whole periods.
vclock clock_source 0 PWL(
{format_pwl(deskew_stimulus(vdd))})
xpre_n pre clock_source 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 mult=1
xpre_p pre clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 m=1 mult=1
xdrive_n wire0 pre 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 mult=1
xdrive_p wire0 pre vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 m=1 mult=1
{newline.join(wire)}

* DESKEW CODE
{newline.join(f"{name} d{name[2:]} 0 0" for name in code_levels(0))}

* LANE CLOCK PATH
* Deskew and clkbuf with the wires of lane.spice. The slicers, div4 and demux4 clock pins
* are their input charge from the load deck, to keep this deck small.
xdeskew dist clk_skewed d0 d1 d2 d3 d4 d5 d6 vdd 0 deskew
cwire_skewed clk_skewed 0 5f
xclkbuf clk_skewed clk clkb vdd 0 clkbuf
cwire_clk clk 0 20f
cwire_clkb clkb 0 20f
cload_clk clk 0 {clk_load:.4g}   $ even slicer, div4 and even demux4
cload_clkb clkb 0 {clkb_load:.4g}   $ odd slicer and odd demux4

""" + control(f"""let supply = {vdd}
{newline.join(runs)}
""")


def measure_deskew(waves, vdd):
    """Delay, CLK high time and CLKB lag at one static code.

    The code register loads on the line's own clock after the DC point and may drop or add
    an edge while it does, so rises are paired from the end: the last CLK rise follows the
    last input rise, because the run lasts well past the longest delay. The last LOADED_RISES
    CLK rises must be one period apart, the second-last is measured, and the last must repeat
    its delay. A gap in the input would mark a rise as well, but it upsets the clkbuf duty
    loop for several cycles (4.4 ps at ss).
    """
    time = waves["time"]
    level = vdd / 2
    source = crossings(time, waves["dist"], level, +1)
    source_fall = crossings(time, waves["dist"], level, -1)
    rise = crossings(time, waves["clk"], level, +1)
    fall = crossings(time, waves["clk"], level, -1)
    clkb = crossings(time, waves["clkb"], level, +1)
    if len(source) < LOADED_RISES or len(rise) < LOADED_RISES:
        raise CharacterisationError(f"deskew input has {len(source)} rises and CLK {len(rise)}, "
                                    f"needs {LOADED_RISES} of each")
    intervals = np.diff(rise[-LOADED_RISES:])
    if np.any(np.abs(intervals - CLOCK_PERIOD) > 0.1 * CLOCK_PERIOD):
        raise CharacterisationError("CLK lost or gained an edge after the code loaded")
    if rise[-1] < source[-1]:
        raise CharacterisationError("the last CLK rise comes before the last input rise")
    cause = source[-2]
    edge = rise[-2]
    delay = edge - cause
    repeat = rise[-1] - edge - (source[-1] - cause)
    if delay <= 0 or abs(repeat) > REPEAT_TOLERANCE:
        raise CharacterisationError(f"CLK delay not settled: {delay * 1e12:.2f} ps, then "
                                    f"{(delay + repeat) * 1e12:.2f} ps")
    clk_fall = first_after(fall, edge)
    if clk_fall > rise[-1]:
        raise CharacterisationError("CLK has no fall between the measured rises")
    input_high = first_after(source_fall, cause) - cause
    return {"delay": float(delay), "high": float(clk_fall - edge),
            "input_high": float(input_high), "clkb_after": nearest(clkb, clk_fall) - clk_fall}


def deskew_table(measured, taps, fine_code, checks, tolerance, what):
    """All 128 codes from the measured codes: coarse taps linear between measured taps and
    fine codes linear through fine_code at tap 0, checked at the codes in checks."""
    needed = [8 * tap for tap in taps] + [fine_code]
    for code in needed + list(checks):
        if code not in measured:
            raise CharacterisationError(f"{what}: code {code} was not measured")
    fine = (measured[fine_code] - measured[0]) / fine_code * np.arange(8)
    coarse = np.interp(np.arange(16), taps, [measured[8 * tap] for tap in taps])
    table = np.array([coarse[code // 8] + fine[code % 8] for code in range(128)])
    worst = 0.0
    for code in checks:
        error = abs(table[code] - measured[code])
        worst = max(worst, error)
        if error > tolerance:
            raise CharacterisationError(
                f"{what}: code {code} measures {measured[code] * 1e12:.2f} ps but the taps "
                f"and the fine slope give {table[code] * 1e12:.2f} ps")
    for code, value in measured.items():
        table[code] = value
    return table, worst


def first_after(events, time):
    later = events[events > time]
    if not len(later):
        raise CharacterisationError(f"no edge after {time * 1e9:.3f} ns")
    return float(later[0])


def nearest(events, time):
    if not len(events):
        raise CharacterisationError("no CLKB edge")
    return float(events[np.argmin(np.abs(events - time))])


# PARAMETER FILE

def format_list(values, digits):
    return " ".join(f"{value:.{digits}f}" for value in values)


EXTRACTED_CELL = re.compile(r"^\*\s*(\w+), extracted\b")


def netlist_source(path):
    """'extracted' when the cells netlist that signoff wrote holds an extracted cell, else
    'schematic', with the names of the extracted cells."""
    cells = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = EXTRACTED_CELL.match(line)
        if match:
            cells.append(match.group(1))
    return ("extracted" if cells else "schematic"), cells


def write_params(path, corner, source, figures):
    kind, extracted = source
    lines = [
        "format reef-params 1",
        f"corner {corner}",
        f"source {kind}",
        *([f"# extracted: {' '.join(extracted)}, every other cell schematic"] if extracted else []),
        f"step_dt_ps {STEP_DT * 1e12:g}",
        f"victim_step {len(figures['victim_step'])} {format_list(figures['victim_step'], 4)}",
        f"neighbour_step {len(figures['neighbour_step'])} "
        f"{format_list(figures['neighbour_step'], 4)}",
        f"idle_output_mv {figures['idle_output_mv']:.4f}",
        f"low_level_mv {figures['low_level_mv']:.4f}",
        f"noise_rms_mv {figures['noise_rms_mv']:.5f}",
        f"slicer_threshold_mv 64 {format_list(figures['slicer_threshold_mv'], 3)}",
        *[f"# {note}" for note in figures.get("decision_notes", [])],
        "decision_time {} {}".format(
            len(figures["decision_time"]),
            " ".join(f"{inp:g} {ps:.2f}" for inp, ps in figures["decision_time"])),
        "# codes {} are simulated, the others are built from them".format(
            " ".join(str(code) for code in DESKEW_SIMULATED)),
        f"deskew_delay_ps 128 {format_list(figures['deskew_delay_ps'], 2)}",
        f"clk_high_ps 128 {format_list(figures['clk_high_ps'], 2)}",
        f"clkb_rise_after_clk_fall_ps {figures['clkb_rise_after_clk_fall_ps']:.2f}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# STEPS

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise CharacterisationError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="parameter file, $SIGNOFF_DIR/params.txt by default")
    arguments = parser.parse_args(argv)

    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    folder = Path(environment("SIGNOFF_DIR")).absolute()
    settings = {"header": Path(environment("SIGNOFF_HEADER")).absolute(),
                "netlist": Path(environment("SIGNOFF_NETLIST")).absolute()}
    for path in settings.values():
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out) if arguments.out else folder / "params.txt"

    figures = {}
    summary = {}
    cpu = {}

    # IDLE LEVEL AND NOISE
    cpu["noise"], log = run_deck(folder, "noise", noise_deck(settings))
    values = read_results(log, ["idle_output", "common_mode", "noise_rms"], "noise.sp")
    figures["idle_output_mv"] = values["idle_output"] * 1e3
    figures["noise_rms_mv"] = values["noise_rms"] * 1e3
    common_mode = values["common_mode"]

    # STEP RESPONSES
    stop = STEP_AT + STEP_SPAN + 0.2e-9
    cpu["front"], _ = run_deck(folder, "front", front_deck(settings, stop))
    names = {name: f"v({name})" for name in ("victim_outp", "victim_outn", "neighbour_outp",
                                             "neighbour_outn")}
    waves = read_waves(folder / "front_waves.txt", names, stop, "front.sp")
    time = waves["time"]
    victim = (waves["victim_outp"] - waves["victim_outn"]) * 1e3
    neighbour = (waves["neighbour_outp"] - waves["neighbour_outn"]) * 1e3
    figures["low_level_mv"] = float(victim[0])
    figures["victim_step"] = step_response(time, victim, STEP_AT, STEP_SPAN, STEP_DT)
    figures["neighbour_step"] = step_response(time, neighbour, STEP_AT, STEP_SPAN, STEP_DT)
    unit_interval = int(round(500e-12 / STEP_DT))
    summary["victim_peak_mv"] = float(np.max(figures["victim_step"]))
    summary["pulse_peak_mv"] = pulse_peak(figures["victim_step"], unit_interval)
    summary["fext_peak_mv"] = float(np.max(np.abs(figures["neighbour_step"])))

    # INPUT LOADS
    cpu["loads"], log = run_deck(folder, "loads", load_deck(settings, common_mode))
    loads = read_results(log, ["slicer_clock", "div_clock", "demux_clock", "demux_data"],
                         "loads.sp")
    for name, value in loads.items():
        if not 0 < value < 1e-12:
            raise CharacterisationError(f"loads.sp: {name} input of {value * 1e15:.2f} fF "
                                        "is outside 0 to 1000 fF")
        summary[f"{name}_ff"] = value * 1e15

    # SLICER THRESHOLD
    cpu["threshold"] = 0.0
    measured = {}
    for first in range(0, len(THRESHOLD_SIMULATED), THRESHOLD_BATCH):
        codes = THRESHOLD_SIMULATED[first:first + THRESHOLD_BATCH]
        name = f"threshold{first // THRESHOLD_BATCH}"
        seconds, log = run_deck(folder, name, threshold_deck(settings, common_mode,
                                                             loads["demux_data"], codes))
        cpu["threshold"] += seconds
        values = read_results(log, [f"threshold{code}" for code in codes], f"{name}.sp")
        measured.update({code: values[f"threshold{code}"] * 1e3 for code in codes})
    thresholds = threshold_table(measured, BISECTION_SPAN * 1e3, BISECTION_STEPS)
    figures["slicer_threshold_mv"] = thresholds
    summary["trim_lsb_mv"], summary["trim_range_mv"] = trim_summary(thresholds)

    # DECISION TIME
    stop = 1.9e-9
    deck, probes = decision_deck(settings, common_mode, thresholds[0] * 1e-3,
                                 loads["demux_data"], stop)
    cpu["decision"], _ = run_deck(folder, "decision", deck)
    waves = read_waves(folder / "decision_waves.txt", probes, stop, "decision.sp")
    worst = {}
    unresolved = []
    for index, (magnitude, sign) in enumerate(decision_cases()):
        delay = decision_time(waves["time"], waves[f"v(clock{index})"], waves[f"v(q{index})"],
                              vdd / 2, 1, sign, stop - 1.3e-9)
        if delay is None:
            unresolved.append(sign * magnitude)
            continue
        worst[magnitude] = max(worst.get(magnitude, 0.0), delay)
    figures["decision_notes"] = []
    for value in unresolved:
        worst.pop(abs(value), None)
        note = f"{value:+g} mV after an opposite decision is not decided right within 600 ps"
        figures["decision_notes"].append(note)
        print(f"characterise: {note}", file=sys.stderr)
    if not worst:
        raise CharacterisationError("decision.sp: no input was decided right")
    figures["decision_time"] = [(magnitude, worst[magnitude] * 1e12) for magnitude in sorted(worst)]
    summary["decision_unresolved"] = len(unresolved)
    if 5.0 in worst:
        summary["decision_5mv_ps"] = worst[5.0] * 1e12

    # CLOCK PATH
    stop = FRONT_SETTLE
    cpu["clock_front"], _ = run_deck(folder, "clock_front", clock_front_deck(settings, stop))
    waves = read_waves(folder / "clock_front_waves.txt", CLOCK_FRONT_PROBES, stop,
                       "clock_front.sp")
    front = measure_clock_front(waves, vdd)

    cpu["deskew"], _ = run_deck(folder, "deskew",
                                deskew_deck(settings, loads, DESKEW_SIMULATED, vdd))
    delay, high, clkb_after = {}, {}, {}
    for code in DESKEW_SIMULATED:
        deck = f"deskew.sp, code {code}"
        waves = read_waves(folder / f"deskew{code}_waves.txt", DESKEW_PROBES,
                           deskew_stop(code), deck)
        try:
            result = measure_deskew(waves, vdd)
        except CharacterisationError as error:
            raise CharacterisationError(f"{deck}: {error}") from None
        delay[code] = result["delay"]
        high[code] = result["high"] + front["high"] - result["input_high"]
        clkb_after[code] = result["clkb_after"]
        if code == 0:
            summary["deskew_input_high_ps"] = result["input_high"] * 1e12
    delay_table, delay_error = deskew_table(delay, DESKEW_TAPS, DESKEW_FINE, DESKEW_CHECKS,
                                            CONSTRUCTION_TOLERANCE, "deskew delay")
    high_table, high_error = deskew_table(high, DESKEW_TAPS, DESKEW_FINE, DESKEW_CHECKS,
                                          CONSTRUCTION_TOLERANCE, "CLK high time")
    figures["deskew_delay_ps"] = (delay_table + front["delay"]) * 1e12
    figures["clk_high_ps"] = high_table * 1e12
    figures["clkb_rise_after_clk_fall_ps"] = clkb_after[64] * 1e12
    steps = np.diff(figures["deskew_delay_ps"])
    summary["clk_dist_delay_ps"] = front["delay"] * 1e12
    summary["clk_dist_high_ps"] = front["high"] * 1e12
    summary["clk_dist_rise_ps"] = front["rise_time"] * 1e12
    summary["clk_dist_fall_ps"] = front["fall_time"] * 1e12
    summary["deskew_range_ps"] = float(np.max(figures["deskew_delay_ps"])
                                       - np.min(figures["deskew_delay_ps"]))
    summary["deskew_step_max_ps"] = float(np.max(np.abs(steps)))
    summary["clk_high_ps_min"] = float(np.min(figures["clk_high_ps"]))
    summary["clk_high_ps_max"] = float(np.max(figures["clk_high_ps"]))
    summary["deskew_check_error_ps"] = max(delay_error, high_error) * 1e12

    write_params(out, corner, netlist_source(settings["netlist"]), figures)

    summary["noise_rms_mv"] = figures["noise_rms_mv"]
    summary["idle_output_mv"] = figures["idle_output_mv"]
    summary["low_level_mv"] = figures["low_level_mv"]
    for step, seconds in cpu.items():
        summary[f"cpu_seconds_{step}"] = seconds
    summary["cpu_seconds"] = sum(cpu.values())
    for name, value in summary.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
