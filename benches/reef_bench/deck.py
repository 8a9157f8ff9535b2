from dataclasses import dataclass

from .stimulus import clock_pwl, code_bits, data_pwl, format_pwl

UNIT_INTERVAL = 500e-12
CLOCK_PERIOD = 1e-9
EDGE = 60e-12
SWING = 0.2
DRIVER_OHMS = 40
RESET_RELEASE = 20e-9

# A third of the steps sit at this limit (lane deck alone at ff). A 40 ps limit took 14 % more Newton
# iterations, because twice as many steps were rejected, and moved the even eye centre by 5.6 ps.
MAX_STEP = 20e-12

WORD_BITS = [f"w{index}" for index in range(8)]
PROBES = {
    **{name: f"v({name})" for name in WORD_BITS},
    "word_clk": "v(word_clk)",
    "outp": "v(xlane.outp)",
    "outn": "v(xlane.outn)",
    "clk": "v(xlane.clk)",
    "clkb": "v(xlane.clkb)",
    "pad": "v(pad_data)",
    "ref": "v(xlane.ref)",
    "servo": "v(xlane.xpreamp.vsv)",
    "supply_current": "i(vdd_ip)",
}

# Front-end nodes whose level the settling check compares with the stand-alone operating point
SETTLE_NODES = ("pad", "ref", "servo")


@dataclass
class DeckSettings:
    root: str
    header: str
    netlist: str
    waveform: str
    victim_bits: list
    left_bits: list
    right_bits: list
    deskew: int
    trim_even: int
    trim_odd: int
    clock_phase: float     # seconds, far-end rising clock edge after a data edge

    @property
    def stop(self):
        return len(self.victim_bits) * UNIT_INTERVAL


def driver(name, node, bits):
    # The driver idles at its mean for the operating point and enters the first bit with one edge
    points = data_pwl(bits, UNIT_INTERVAL, EDGE, SWING)
    points = [(0.0, 0.0), (EDGE, points[0][1])] + points[1:]
    return (f"v{name} {name}_source mid PWL(\n{format_pwl(points)})\n"
            f"r{name} {name}_source {node} {DRIVER_OHMS}\n")


def code_sources(prefix, code, width):
    lines = []
    for bit, value in enumerate(code_bits(code, width)):
        level = "{vdd}" if value else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def write_deck(settings):
    root = settings.root
    clock = clock_pwl(CLOCK_PERIOD, settings.clock_phase, EDGE, SWING, settings.stop)
    release = RESET_RELEASE
    probes = " ".join(PROBES.values())

    return f"""REEF lane, PRBS7 through the channel at 2 Gb/s

.include {settings.header}
.include {settings.netlist}
.include {root}/circuits/clkslice.spice
.include {root}/circuits/lane.spice
.include {root}/benches/channel.spice

* SUPPLIES
vdd_ip vdd_ip 0 {{vdd}}
vgnd vss 0 0
vmid mid 0 {{vdd/2}}

* DATA DRIVERS AND CHANNEL
{driver("victim", "victim_near", settings.victim_bits)}
{driver("left", "left_near", settings.left_bits)}
{driver("right", "right_near", settings.right_bits)}
xchannel_data left_near victim_near right_near left_far pad_data right_far 0 channel3

* NEIGHBOUR LANES
rterm_left left_far mid 45
cterm_left left_far 0 200f
rterm_right right_far mid 45
cterm_right right_far 0 200f

* FORWARDED CLOCK
* Start the clock at its mean level. The operating point then charges the clkrx
* coupling capacitor to the running mean, because its self-bias takes about 100 ns.
vclock clock_source mid PWL(
{format_pwl(clock)})
rclock clock_source clock_near {DRIVER_OHMS}
rquiet_left mid quiet_left_near {DRIVER_OHMS}
rquiet_right mid quiet_right_near {DRIVER_OHMS}
xchannel_clock quiet_left_near clock_near quiet_right_near quiet_left_far pad_clk quiet_right_far 0 channel3
rterm_quiet_left quiet_left_far mid 45
cterm_quiet_left quiet_left_far 0 200f
rterm_quiet_right quiet_right_far mid 45
cterm_quiet_right quiet_right_far 0 200f

* BIAS
* Both bias currents are taken from vdd_ip so that the energy figure carries them.
iclock_bias vdd_ip ibias_clk 100u
idata_bias vdd_ip ibias_data 100u

* CODES
{code_sources("d", settings.deskew, 7)}{code_sources("te", settings.trim_even, 6)}{code_sources("to", settings.trim_odd, 6)}
* RESETS
vdiv_reset div_reset 0 PWL(0 {{vdd}} {release * 1e9:g}n {{vdd}} {(release + EDGE) * 1e9:g}n 0)
vlogic_reset logic_reset 0 PWL(0 {{vdd}} {release * 1e9:g}n {{vdd}} {(release + EDGE) * 1e9:g}n 0)

* IP
xclk pad_clk ibias_clk clk_dist logic_clk logic_reset clock_present vdd_ip vss clkslice
xlane pad_data clk_dist ibias_data d0 d1 d2 d3 d4 d5 d6 te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5 div_reset w0 w1 w2 w3 w4 w5 w6 w7 word_clk vdd_ip vss lane

* LOGIC INPUT LOADS
cload_logic_clk logic_clk 0 5f
cload_clock_present clock_present 0 5f
cload_word_clk word_clk 0 5f
{chr(10).join(f"cload_{name} {name} 0 5f" for name in WORD_BITS)}

* KLU cuts the run time by about a quarter against the default sparse solver. The log holds no
* initial solution, and only the probes are kept.
.options klu noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save {probes}
tran 1p {settings.stop * 1e9:g}n 0 {MAX_STEP * 1e12:g}p
wrdata {settings.waveform} {probes}
.endc

.end
"""


def front_end_deck(settings):
    """Operating point of the data front end alone, with every driver idle."""
    root = settings.root
    return f"""REEF data front end alone, operating point for the lane settling check

.include {settings.header}
.include {settings.netlist}
.include {root}/benches/channel.spice

* SUPPLIES AND IDLE DRIVERS
vdd vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
rvictim mid victim_near {DRIVER_OHMS}
rleft mid left_near {DRIVER_OHMS}
rright mid right_near {DRIVER_OHMS}
xchannel_data left_near victim_near right_near left_far pad_data right_far 0 channel3
rterm_left left_far mid 45
rterm_right right_far mid 45

* FRONT END
ibias vdd ibias 100u
xpad pad_data vdd 0 pad
xreplica ref vdd 0 replica
xpreamp pad_data ref outp outn ibias vdd 0 preamp

.control
set num_threads=1
op
let pad_level = v(pad_data)
let ref_level = v(ref)
let servo_level = v(xpreamp.vsv)
echo front_end_pad = $&pad_level
echo front_end_ref = $&ref_level
echo front_end_servo = $&servo_level
.endc

.end
"""
