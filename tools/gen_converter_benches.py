#!/usr/bin/env python3
"""Write the whole-converter benches and the front end's DC sweep of SLIF and SLIF8."""
import textwrap
from dataclasses import dataclass
from pathlib import Path

from npn_pairs import highest_device_lines, unique_devices, unique_pairs
from unit_cells import SUFFIX

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Converter:
    """What the benches need to know of a converter's top level."""
    top: str
    fine: tuple
    coarse: tuple
    bits: int
    taps: int
    segment_v: float
    reft: str
    clock_buffers: tuple
    clock_lines: tuple
    sweep_v: float
    sweep_step: str
    unit_cells: tuple
    names_vce_device: bool = False
    # whether the transient holds the step pacer (step_pacer); SLIF's converter decks read
    # every figure within 0.67 mV and every code the same without it (doc/notes/ci-history.md)
    paced: bool = True

    @property
    def ports(self):
        return ["vinp", "vinn", "reft", "iref", "clkp", "clkn", *self.fine, *self.coarse, "dclk", "avdd", "dvdd", "0"]

    @property
    def encoder(self):
        return self.top.replace("slif", "encoder")


SLIF = Converter(top="slif", fine=tuple(f"cmp{j}" for j in range(16)), coarse=("c24", "c40", "w", "clo", "chi"),
                 bits=6, taps=16, segment_v=0.025, reft=".param reft = 1.6375 vcm = {reft - 0.1875}",
                 clock_buffers=("xclock",), clock_lines=(("ckp", "ckn"),), sweep_v=0.6, sweep_step="2.5m",
                 unit_cells=("input_core", "folder", "coarse", "comparator"), paced=False)
SLIF8 = Converter(top="slif8", fine=tuple(f"cmp{j}" for j in range(32)), coarse=tuple(f"cc{i}" for i in range(8)),
                  bits=8, taps=35, segment_v=0.0125, reft=".param reft = 1.66875 vcm = {reft - 0.21875}",
                  clock_buffers=("xclock.xa", "xclock.xb"), clock_lines=(("ckp0", "ckn0"), ("ckp1", "ckn1")),
                  sweep_v=0.8, sweep_step="1m",
                  unit_cells=("input_core8", "folder3", "combiner3", "coarse8", "comparator8", "comparator"),
                  names_vce_device=True)
FINE = list(SLIF.fine)
PORTS = SLIF.ports
# the cells that SLIF's mismatch samples take unit by unit, under their names with SUFFIX
UNIT_CELLS = SLIF.unit_cells
# the blocks of those cells, as the DC sweep's comment names them
UNIT_BLOCKS = {"input_core": "the input core", "input_core8": "the input core", "folder": "the folders",
               "folder3": "the folders", "combiner3": "the combiners", "coarse": "the coarse channel",
               "coarse8": "the coarse channel", "comparator8": "the comparators", "comparator": "the comparators"}
# the comparator cells, SLIF's and SLIF8's fine one
COMPARATORS = ("comparator", "comparator8")


def supplies(reference=True, converter=SLIF):
    """Supplies, REFT and IREF as the receiver gives them, or the supplies and IREF alone."""
    lines = [
        "* supplies and reference" if reference else "* supplies and IREF",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
    ]
    if reference:
        lines += [
            "* REFT comes from the receiver's reference buffer, modelled as 2 ohm.",
            converter.reft,
            "vreft reft_s 0 {reft}",
            "rreft reft_s reft 2",
        ]
    return lines + [
        "* IREF is a 1.2 V bandgap over an rppd resistor, so it tracks 1/rsh as the receiver's does,",
        "* and the receiver's output has 0.5 pF.",
        "vbg bg 0 1.2",
        "xrext bg sense 0 rppd w=2u l=92u",
        "vsense sense 0 0",
        "firef 0 iref vsense 1",
        "ciref iref 0 0.5p",
        "",
    ]


def sources(stimulus, converter=SLIF):
    inputs = [*converter.fine, *converter.coarse]
    bridged = [f"f{net.removeprefix('cmp')}_d" if net in converter.fine else f"{net}_d" for net in inputs]
    outputs = [f"d{bit}" for bit in reversed(range(converter.bits))]
    return [
        *supplies(converter=converter),
        "* sample clock, 0.6 V pp differential around 1.6 V with 50 ps edges, 50 ohm a side",
        ".param fs = 200e6 tclk = {1 / fs}",
        "vclkp clkp_s 0 pulse(1.45 1.75 {tclk / 2} 50p 50p {tclk / 2 - 50p} {tclk})",
        "vclkn clkn_s 0 pulse(1.75 1.45 {tclk / 2} 50p 50p {tclk / 2 - 50p} {tclk})",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        "",
        *stimulus,
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        "* reset, released after four clock cycles",
        "vrst rst_n 0 pwl(0 0 {4 * tclk + 1n} 0 {4 * tclk + 1.1n} {dvdd})",
        "",
        "* converter",
        f".include ../spice/{converter.top}.spice",
        "xslif " + " ".join(converter.ports) + f" {converter.top}",
        "",
        "* encoder, simulated by Icarus through d_cosim",
        "* Bridges and the cosimulation get explicit delays, because XSPICE defaults them to 1 ns.",
        "aadc [rst_n dclk " + " ".join(reversed(inputs)) + "] [rst_n_d clk_d " + " ".join(reversed(bridged)) + "] bridge_in",
        "aencoder [rst_n_d clk_d " + " ".join(reversed(bridged)) + "] [ovr_d " + " ".join(f"{bit}_d" for bit in outputs)
        + "] encoder_logic",
        "adac [ovr_d " + " ".join(f"{bit}_d" for bit in outputs) + "] [ovr " + " ".join(outputs) + "] bridge_out",
        f'.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/{converter.encoder}_cosim.vvp"] delay=10p',
        ".model bridge_in adc_bridge in_low={dvdd / 2} in_high={dvdd / 2} rise_delay=10p fall_delay=10p",
        ".model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd / 2} t_rise=50p t_fall=50p",
        "* estimated loads: encoder inputs and their wiring, and the output pins",
        *[f"c{node} {node} 0 10f" for node in inputs],
        "cdclk dclk 0 50f",
        *[f"cd{bit} d{bit} 0 20f" for bit in range(converter.bits)], "covr ovr 0 20f",
    ]


def top_copy(name, extra_ports=(), swaps=None, converter=SLIF):
    """The top level of spice/slif.spice as a subcircuit of another name, with extra ports and
    the lines of the instances named in swaps rewritten from their words."""
    swaps = swaps or {}
    text = (ROOT / "spice" / f"{converter.top}.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(f".subckt {converter.top} "))
    end = next(i for i, line in enumerate(text) if line.lower().startswith(".ends"))
    ports = text[start].split()[2:] + list(extra_ports)
    body = []
    for line in text[start + 1:end]:
        words = line.split()
        if words and words[0].lower() in swaps:
            line = swaps[words[0].lower()](words)
        body.append(line)
    return [f".subckt {name} " + " ".join(ports), *body, f".ends {name}"]


def comparator_inputs(converter=SLIF):
    """Each comparator's instance name with its two input nets, in the top level's order."""
    text = (ROOT / "spice" / f"{converter.top}.spice").read_text().splitlines()
    return [(words[0], words[1], words[2]) for words in map(str.split, text) if words and words[-1] in COMPARATORS]


def unit_swaps(converter=SLIF):
    """top_copy's swaps that take the converter's cells with parallel units unit by unit.

    SLIF8's clock buffers stay merged, because with the clock held they only set the
    comparators' static clock levels.
    """
    def units(words):
        return " ".join(words[:-1] + [words[-1] + SUFFIX])
    text = (ROOT / "spice" / f"{converter.top}.spice").read_text().splitlines()
    return {words[0].lower(): units for words in map(str.split, text) if words and words[-1] in converter.unit_cells}


def comparators(converter=SLIF):
    """Instance names of the comparators in the top level."""
    return [name for name, _, _ in comparator_inputs(converter)]


def slave_holds(directive=".ic", both_sides=False, names=None, scope="xslif.", converter=SLIF):
    """Lines that put every comparator's slave latch, or those in names, in one stable state
    for the operating point. scope is the path of the top level's nets, empty in a bench
    that builds the top level's instances in place.

    One side holds a latch, and ngspice pays for every forced node in every Newton step of
    the operating point, so the .ic holds name one node a latch. The model's DC sweep keeps
    nodesets on both sides.
    """
    return [f"{directive} v({scope}{name}.sn)={{vdd - 0.25}}" + (f" v({scope}{name}.sp)={{vdd}}" if both_sides else "")
            for name in names or comparators(converter)]


def tap_levels(scope="xslif.", converter=SLIF):
    """A .nodeset line with every ladder tap at its nominal level, a segment's drop apart below REFT."""
    digits = 3 if converter.segment_v * 1e3 == round(converter.segment_v * 1e3) else 4
    return ".nodeset " + " ".join(f"v({scope}lt{tap})={{reft - {converter.segment_v * tap:.{digits}f}}}"
                                  for tap in range(1, converter.taps + 1))


def bias_levels(scope="xslif.", converter=SLIF):
    """Comment and .nodeset lines with SLIF's bias cell at its levels, none for SLIF8's.

    The levels are the bias cell's own operating point at tt and 2.5 V, to within 0.15 V at
    slow and fast: IREF's two Vbe, the VBH and VBL lines, VCAS near REFT + 0.66 V, the
    limiter's shift 1.0 V under AVDD and its mirrors' gates.
    """
    if converter != SLIF:
        return []
    levels = {
        "iref": "1.91", f"{scope}xbias.cr1": "1.13", f"{scope}vbh": "1.14", f"{scope}vbl": "0.91",
        f"{scope}vcas": "{reft + 0.66}", f"{scope}xbias.csa": "{vdd - 1.0}", f"{scope}xbias.pn": "0.93",
        f"{scope}xbias.tcl": "0.67", f"{scope}xbias.pg": "{vdd - 1.22}", f"{scope}xbias.irl": "1.68",
        f"{scope}xbias.cr2": "0.89",
    }
    return [
        "* With the VCAS limiter's NMOS mirror converter_overload's operating point at tt failed by",
        "* every stepping method, ngspice naming the VBH reference's diode xbias.xqr1d, and converged",
        "* once the bias cell also started at its levels. SLIF's converter decks and clock_stopped",
        "* all start there (doc/notes/vce-beyond-full-scale.md).",
        ".nodeset " + " ".join(f"v({node})={level}" for node, level in levels.items()),
        *collector_levels(scope, converter),
    ]


def collector_levels(scope="xslif.", converter=SLIF):
    """The gain stages' collector nodes a Vbe under VCAS, where SLIF's keep-alive resistors hold
    them, as comment and .nodeset lines; none for SLIF8, whose stages have none."""
    if converter != SLIF:
        return []
    return [
        "* With the keep-alive resistors on the gain stages' collector nodes, converter_step's",
        "* operating point at fast (+0.8 V at DC) failed by every stepping method, ngspice naming",
        "* xbias.xqr1d again, and so did this sweep's first point in CI's mismatch sample 15 at tt;",
        "* both converged once those nodes also started a Vbe under VCAS",
        "* (doc/notes/vce-hard-overloads.md).",
        ".nodeset " + " ".join(f"v({scope}xcore.s{side}{k})={{reft - 0.1}}" for k in range(16) for side in "pn"),
    ]


# the four inner coarse quads' collector nodes a Vbe under VCAS, where their keep-alive holds them
COARSE_COLLECTOR_NODESET = ".nodeset " + " ".join(f"v(xslif.xcoarse.{quad}.s{side})={{reft - 0.1}}"
                                                  for quad in ("xq24", "xq40", "xqlo", "xqhi") for side in "pn")
# the hard-overload decks' starting levels for those nodes
HARD_OVERLOAD_COARSE_LEVELS = [
    "* With the common-mode offset named in a .param line, converter_square's operating point at",
    "* slow and 85 C failed by every stepping method, ngspice naming xbias.xqr1d, and converged once",
    "* the coarse quads' collector nodes also started a Vbe under VCAS, as clock_stopped's do",
    "* (doc/notes/coarse-quad-keep-alive.md).",
    COARSE_COLLECTOR_NODESET,
]


def clock_held_levels(scope="xslif.", converter=SLIF):
    """A .nodeset line with the clock buffer at its levels for a clock held with CLKN high.

    The levels are the clock buffer bench's operating point at tt with CLKP low, to within
    65 mV at slow and fast: the cascode bases 0.11 V under AVDD, the loads' top 0.22 V,
    the receiver's 0.25 V swing on the side that conducts, the driver's 0.30 V swing and
    about 0.85 V of Vbe a follower.
    """
    buffer_levels = {
        "rc": "{vdd - 0.11}", "rt": "{vdd - 0.22}", "rn": "{vdd - 0.25}", "rp": "{vdd - 0.49}",
        "rcn": "{vdd - 0.87}", "rcp": "{vdd - 0.94}", "re": "0.95",
        "dn": "{vdd}", "dp": "{vdd - 0.30}", "de": "{vdd - 1.08}",
    }
    levels = {f"{buffer}.{node}": level for buffer in converter.clock_buffers for node, level in buffer_levels.items()}
    for ckp, ckn in converter.clock_lines:
        levels[ckp] = "{vdd - 1.10}"
        levels[ckn] = "{vdd - 0.82}"
    return ".nodeset " + " ".join(f"v({scope}{node})={level}" for node, level in levels.items())


def step_pacer(period, delay, width, capacitance):
    """A capacitor that sits apart from the converter, whose charge follows a bump `delay`
    into every `period`. The truncation-error control of the transient then takes steps of
    about a picosecond through each bump, and longer ones elsewhere, since ngspice has no
    maximum step by time window (doc/notes/transient-step-study.md).
    """
    return [
        f"bpace pace 0 v = exp(-pow((time - {period} * floor(time / {period}) - {delay}) / {width}, 2))",
        f"cpace pace 0 {capacitance}",
    ]


def vce_lines(pairs, highest="maximum", figure="vce_max_v", masked=False):
    """Control lines that print figure, the highest VCE of every (collector, emitter) pair,
    with highest the vector function that takes each pair's peak. Masked, each pair's VCE
    is taken as outside + window * VCE, with both vectors set by the caller."""
    lines = [f"let vce = vector({len(pairs)})"]
    for index, (collector, emitter) in enumerate(pairs):
        c = f"v({collector})" if collector != "0" else "0"
        e = f"v({emitter})" if emitter != "0" else "0"
        vce = f"outside + window * ({c} - {e})" if masked else f"{c} - {e}"
        lines.append(f"let vce[{index}] = {highest}({vce})")
    return lines + [f"let {figure} = {highest}(vce)", f"print {figure}"]


def vce_device_lines(converter, devices):
    """The highest VCE's device, for the converters whose benches name it."""
    return highest_device_lines(devices) if converter.names_vce_device else []


# the node shunts that SLIF's converter decks take for their operating points, by the resistance
# written in the deck, each with its reason
SHUNT_NOTES = {
    "1e10": [
        "* A 10 Gohm shunt on every node, as in frontend_dc: with the VCAS limiter, the Nx=4 folder",
        "* tails and the overrange bleeders converter_ramp's operating point at fast failed by every",
        "* stepping method (doc/notes/vce-beyond-full-scale.md), and with the gain stages' keep-alive",
        "* resistors so did converter_square's at tt; with the shunt both converge. It draws at",
        "* most 0.3 nA a node, against the keep-alive's 14 uA, so it holds down no collector node",
        "* now that none floats, the coarse quads' included (doc/notes/vce-hard-overloads.md). With",
        "* it a thousand times weaker (1e13) converter_square and converter_step at fast and at fast",
        "* and -20 C read every VCE within 0.14 mV and the same codes, and converter_ramp at fast",
        "* within 0.07 mV with the same codes (doc/notes/coarse-quad-keep-alive.md).",
    ],
    "1e12": [
        "* A 1 Tohm shunt on every node: with the keep-alive resistors this deck's operating point",
        "* at tt failed without a shunt and at fast and -20 C with 10 Gohm, and at every point",
        "* with 1 Tohm it converges (doc/notes/vce-hard-overloads.md). With it a thousand times",
        "* weaker (1e15) the deck at fast read every VCE within 0.02 mV and the same codes",
        "* (doc/notes/coarse-quad-keep-alive.md).",
    ],
    None: [
        "* No node shunt: with 10 Gohm on every node and the keep-alive resistors, converter_sine",
        "* at fast stopped with 'timestep too small' at 412.7 ns (xbias.xqr1d) and ran to its end",
        "* with 1 Tohm or none, and its operating point converges at every corner without it",
        "* (doc/notes/vce-hard-overloads.md).",
    ],
}

# SLIF8's converter decks: the reason for their node shunt, by the resistance as the deck writes it
SHUNT8_NOTES = {
    None: [],
    "1e12": [
        "* A 1 Tohm shunt on every node: with the combiners' 250 uA tails and the 160 ohm ring",
        "* converter8_short's operating point at tt failed by every stepping method and then",
        "* stopped with 'timestep too small' at xbias.xqr1d; with the shunt true gmin stepping",
        "* converges. It draws 1 pA a volt at a node (doc/notes/slif8-operating-point-shunt.md).",
    ],
}


def control(stop, record, converter=SLIF, windows=None, shunt=None, trtol=None, coarse_levels=False):
    """The deck's analysis and measures to stop (a time, or the name of the deck's parameter
    that holds it), with the highest VCE over the whole run, or in each of windows (figure,
    start, stop, what) with its device named; shunt is the resistance in
    ohms, as written, that the deck puts on every node for its operating point (a key of
    SHUNT_NOTES for SLIF and of SHUNT8_NOTES for SLIF8, None for none), and trtol, where
    given, replaces the 1 that ngspice sets with d_cosim; coarse_levels starts the coarse quads'
    collector nodes a Vbe under VCAS, as the hard-overload decks need."""
    option = ".option klu itl4=100 method=gear" + ("" if trtol is None else f" trtol={trtol}")
    step_note = [] if trtol is None else [
        "* trtol = 0.5: with the 1 that ngspice sets with d_cosim this deck read the highest VCE up",
        "* to 1.4 mV low at fast and one sampled code off at two points, and from 0.5 to 0.25 every",
        "* figure moved by 0.5 mV or less with the same codes (doc/notes/vce-beyond-full-scale.md).",
    ]
    found = unique_devices(converter.top, "xslif", converter.ports)
    pairs = [pair for pair, _ in found]
    bits = " ".join(f"v(d{bit})" for bit in range(converter.bits))
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    lines = [
        "",
        "* slave latch states at the start",
        "* With CLKP low every slave holds, and a latch has three DC solutions. The operating",
        "* point often took the metastable middle one, from which every slave flipped at once",
        "* within 0.5 ns and stopped the run (doc/notes/gear-timestep.md). Without uic, .ic holds",
        "* each slave in one stable state for the operating point alone and frees it at t = 0.",
        *slave_holds(converter=converter),
        "* With the merged input core, converter_sine's operating point at fast failed by every",
        "* stepping method from the default first guess, and converged once the ladder taps were",
        "* given their nominal levels as the starting guess, as in frontend_dc.",
        tap_levels(converter=converter),
        "* With the cascoded clock receiver the operating point at fast failed again with the taps",
        "* alone, and converged once the clock buffer also started at its held levels. At t = 0",
        "* CLKP is low, as in frontend_dc.",
        clock_held_levels(converter=converter),
        *bias_levels(converter=converter),
        *(HARD_OVERLOAD_COARSE_LEVELS if coarse_levels else []),
        "",
        "* Gear integration: with the trapezoidal rule the fast corner stopped with 'timestep too",
        "* small' at a clock edge, at a different device in every try (doc/notes/gear-timestep.md).",
        *step_note,
        *((SHUNT_NOTES if converter == SLIF else SHUNT8_NOTES)[shunt]
          + [option + ("" if shunt is None else f" rshunt={shunt}")]),
        "",
        *([
            "* step pacer",
            "* The clock driver's VCE peaks 40 ps into every clock edge for about 10 ps, and steps of",
            "* 2 ps still read that peak 3 mV low. The pacer's bump holds the step near a picosecond",
            "* from 20 to 50 ps after each edge, so the 100 ps maximum step elsewhere costs nothing",
            "* in the figures (doc/notes/transient-step-study.md).",
            *step_pacer("2.5n", "35p", "8p", "0.1p"),
        ] if converter.paced else [
            "* No step pacer: at all 13 of SLIF's converter points the decks without it read every VCE",
            "* within 0.67 mV of the paced decks and every code the same, in about three quarters of",
            "* the time, so the highest VCE here does not come from the clock driver's 10 ps peak at",
            "* each clock edge, which clock_buffer resolves (doc/notes/ci-history.md).",
        ]),
        "* save the outputs, the supplies and every npn's collector and emitter",
        f".save {bits} v(ovr) v(dclk) v(rst_n) v(iref) v(dvdd) v(reft_s) i(vavdd) i(vdvdd) i(vreft) i(vsense)",
    ]
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    # a stop named as a parameter reaches the control block through .csparam
    named = stop.isidentifier()
    lines += [
        *([f".csparam {stop} = {{{stop}}}"] if named else []),
        "",
        ".control",
        f"tran 5p {'$&' + stop if named else stop} 0 100p",
        "",
        "* record the codes",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} {bits} v(ovr) v(dclk) v(rst_n)",
    ]
    if windows:
        lines += vce_window_lines(pairs, [device for _, device in found], windows)
    else:
        lines += [
            "",
            "* supply power after reset",
            "let supply = -v(avdd) * i(vavdd) - v(dvdd) * i(vdvdd) - v(reft_s) * i(vreft) + v(iref) * i(vsense)",
            f"meas tran power_w avg supply from=25n to={stop}",
            "let power_mw = power_w * 1e3",
            "print power_mw",
            "",
            "* highest collector-emitter voltage of every npn",
            *vce_lines(pairs),
            *vce_device_lines(converter, [device for _, device in found]),
        ]
    lines += ["",
              "* simulator effort, for the run-time table",
              "rusage tranpoints accept rejected traniter trantime time", ".endc", "", ".end"]
    return lines


# peak differential amplitude of every sine record, 0.78 V pp; post_converter.py checks the
# record's codes against it
AMPLITUDE = 0.39

SINE_STIMULUS = [
    "* input: coherent sine, 17 cycles in 128 samples (26.5625 MHz), 0.78 V pp differential",
    "* It starts at its negative peak, where the operating point converges as the ramp's does.",
    f".param samples = 128 cycles = 17 fin = {{cycles * fs / samples}} amplitude = {AMPLITUDE}",
    "vinp inp_s 0 sin({vcm} {amplitude / 2} {fin} 0 0 -90)",
    "vinn inn_s 0 sin({vcm} {-amplitude / 2} {fin} 0 0 -90)",
]


def sine():
    # 4 cycles of reset, 3 of latency, 128 samples and 2 spare
    stop = "685n"
    return sources(SINE_STIMULUS) + control(stop, "codes.dat")


def ramp():
    stimulus = [
        "* input: ramp of 0.5 LSB (6.25 mV) a sample from -0.42 V to +0.42 V, starting after reset",
        "* The DNL rows hold every code at least 0.5 LSB wide, so a step of 0.5 LSB cannot skip one.",
        ".param step = 6.25m start = -0.42 stop = 0.42 ramp_time = {(stop - start) / step * tclk}",
        "vinp inp_s 0 pwl(0 {vcm + start / 2} {5 * tclk} {vcm + start / 2} {5 * tclk + ramp_time} {vcm + stop / 2})",
        "vinn inn_s 0 pwl(0 {vcm - start / 2} {5 * tclk} {vcm - start / 2} {5 * tclk + ramp_time} {vcm - stop / 2})",
    ]
    # 5 cycles before the ramp, 135 samples along it, 3 of latency and 1 spare
    stop = "720n"
    return sources(stimulus) + control(stop, "codes.dat", shunt="1e10")


# The overload sine: 4 cycles of a full-scale sine near Nyquist, 63 cycles in 128 samples, its
# amplitude raised to twice full scale over the fifth cycle, 3 cycles there, and one cycle of
# twice full scale at the record's 17 cycles in 128 samples, joined at negative peaks
FS = 200e6
F_NYQUIST = 63 * FS / 128
F_LOW = 17 * FS / 128
T_NYQUIST = 4 / F_NYQUIST
T_RAISED = 5 / F_NYQUIST
T_LOW = 8 / F_NYQUIST
T_END = T_LOW + 1 / F_LOW
T_STOP = T_END + 2e-9
# peak differential input of the twice-full-scale parts; the full-scale part is AMPLITUDE
OVERLOAD = 0.8
# each window as (figure, start, stop, what it drives), from its own start to the next one's
OVERLOAD_WINDOWS = (
    ("vce_nyquist_v", 0.0, T_NYQUIST, "the full-scale sine near Nyquist"),
    ("vce_overrange_nyquist_v", T_NYQUIST, T_LOW, "twice full scale near Nyquist"),
    ("vce_overrange_v", T_LOW, T_STOP, "twice full scale at 26.5625 MHz"),
)


def seconds(value):
    return f"{value * 1e9:.4f}n"


def overload_stimulus():
    return [
        "* input: 4 cycles of a full-scale sine near Nyquist (98.4375 MHz, 0.78 V pp differential),",
        "* raised to twice full scale (1.6 V pp) over the fifth cycle, 3 cycles there, and one cycle of",
        "* 1.6 V pp at 26.5625 MHz, each part joined to the next at a negative peak",
        "* It starts at its negative peak, as the record's sine does.",
        f".param fnyquist = {F_NYQUIST:.6g} flow = {F_LOW:.6g} amplitude = {AMPLITUDE} overload = {OVERLOAD}",
        f".param tnyquist = {seconds(T_NYQUIST)} traised = {seconds(T_RAISED)} tlow = {seconds(T_LOW)}",
        "bvd vd 0 v = time < tlow ? -cos(2 * pi * fnyquist * time) * (time < tnyquist ? amplitude : time < traised ?"
        " amplitude + (overload - amplitude) * (1 - cos(pi * (time - tnyquist) * fnyquist)) / 2 : overload)"
        " : -overload * cos(2 * pi * flow * (time - tlow))",
        "einp inp_s 0 vol='vcm + v(vd) / 2'",
        "einn inn_s 0 vol='vcm - v(vd) / 2'",
    ]


def overload_input(time):
    """The overload sine's differential input (V) at time (s), as the deck's source gives it."""
    import numpy as np
    time = np.asarray(time, dtype=float)
    raised = AMPLITUDE + (OVERLOAD - AMPLITUDE) * (1 - np.cos(np.pi * (time - T_NYQUIST) * F_NYQUIST)) / 2
    amplitude = np.where(time < T_NYQUIST, AMPLITUDE, np.where(time < T_RAISED, raised, OVERLOAD))
    return np.where(time < T_LOW, -amplitude * np.cos(2 * np.pi * F_NYQUIST * time),
                    -OVERLOAD * np.cos(2 * np.pi * F_LOW * (time - T_LOW)))


def deck_windows(windows):
    """Windows (figure, start, stop, what) with their times written as the deck's numbers."""
    return [(figure, f"{start:.6g}", f"{stop:.6g}", what) for figure, start, stop, what in windows]


def overload():
    windows = deck_windows(OVERLOAD_WINDOWS)
    return sources(overload_stimulus()) + control(seconds(T_STOP), "codes.dat", windows=windows, shunt="1e12", trtol=0.5)


# The hard overloads: each starts from twice full scale held at DC, where the operating point
# leaves every quad collector node whose two units are off at the level it rests at, and enters
# the next part with a 100 ps edge or at a sine's negative peak.
EDGE = 100e-12
T_FIRST = 1e-9
HALF_LOW = 1 / (2 * F_LOW)
CYCLE = 1 / F_NYQUIST
# peak differential input of the sine of 1.5 times full scale
MIDDLE = 0.6
# converter_square: from -OVERLOAD at DC, two periods of a square wave at 26.5625 MHz
SQUARE_EDGES = [T_FIRST + k * HALF_LOW for k in range(4)]
SQUARE_STOP = SQUARE_EDGES[-1] + HALF_LOW + 2e-9
SQUARE_WINDOWS = (
    ("vce_step_rise_v", 0.0, SQUARE_EDGES[1], "the rising step from twice full scale at DC"),
    ("vce_square_v", SQUARE_EDGES[1], SQUARE_STOP, "the square wave of twice full scale"),
)
# converter_step: from +OVERLOAD at DC, a falling edge, the hold of a square wave's half period,
# 3 cycles of twice full scale near Nyquist from the negative peak, an edge to -MIDDLE, the same
# hold and 3 cycles of 1.5 times full scale near Nyquist from its negative peak
STEP_DOUBLE = T_FIRST + HALF_LOW
STEP_MOVE = STEP_DOUBLE + 3 * CYCLE
STEP_MIDDLE = STEP_MOVE + HALF_LOW
STEP_STOP = STEP_MIDDLE + 3 * CYCLE + 2e-9
STEP_WINDOWS = (
    ("vce_step_fall_v", 0.0, STEP_DOUBLE, "the falling step from twice full scale at DC"),
    ("vce_double_nyquist_v", STEP_DOUBLE, STEP_MOVE, "twice full scale near Nyquist from its negative peak"),
    ("vce_middle_nyquist_v", STEP_MOVE, STEP_STOP, "1.5 times full scale near Nyquist from its negative peak"),
)


# The steps' other end points: the first edge of converter_square and of converter_step goes to
# step_level, twice full scale of the other polarity unless a row sets it (1.5 times full scale
# of the other polarity in the crossing rows), and a run that ends at CROSS_STOP judges only
# that edge and the hold after it.
CROSS_STOP = T_FIRST + HALF_LOW


def square_edges():
    """converter_square's edges as (start, end, sign of the level after it): the first rises
    from -OVERLOAD, and each later one turns the level over."""
    return [(edge, edge + EDGE, 1 if index % 2 == 0 else -1) for index, edge in enumerate(SQUARE_EDGES)]


def square_input(time, step_level=OVERLOAD):
    """converter_square's differential input (V) at time (s), its first edge rising to
    step_level."""
    import numpy as np
    points = [(0.0, -OVERLOAD)]
    for index, (start, end, sign) in enumerate(square_edges()):
        before, after = -sign * OVERLOAD, sign * OVERLOAD
        points += [(start, step_level if index == 1 else before), (end, step_level if index == 0 else after)]
    times, levels = zip(*points)
    return np.interp(np.asarray(time, dtype=float), times, levels)


def step_input(time, step_level=-OVERLOAD):
    """converter_step's differential input (V) at time (s), its first edge falling to
    step_level."""
    import numpy as np
    time = np.asarray(time, dtype=float)
    fall = OVERLOAD + (step_level - OVERLOAD) * np.clip((time - T_FIRST) / EDGE, 0, 1)
    double = -OVERLOAD * np.cos(2 * np.pi * F_NYQUIST * (time - STEP_DOUBLE))
    move = -OVERLOAD + (OVERLOAD - MIDDLE) * np.clip((time - STEP_MOVE) / EDGE, 0, 1)
    middle = -MIDDLE * np.cos(2 * np.pi * F_NYQUIST * (time - STEP_MIDDLE))
    return np.where(time < STEP_DOUBLE, fall, np.where(time < STEP_MOVE, double,
                    np.where(time < STEP_MIDDLE, move, np.where(time < STEP_STOP - 2e-9, middle, -MIDDLE))))


# the input common mode's offset from its nominal level, and the run's end, which rows set
HARD_OVERLOAD_PARAMETERS = [
    "* cm_offset moves the input common mode within the datasheet's range, and stop_time ends",
    "* the run early for the rows that judge the first edge alone",
]
# both sides of the input move with the common mode's offset
# The offset is named in braces once, where signoff looks for a row's parameter. A source for
# it under the inputs, with one node more, lost the operating point at tt and at fast.
COMMON_MODE_OFFSET = [
    ".param input_cm = {cm_offset}",
    "einp inp_s 0 vol='vcm + input_cm + v(vd) / 2'",
    "einn inn_s 0 vol='vcm + input_cm - v(vd) / 2'",
]


def square():
    name = {1: "overload", -1: "-overload"}
    levels = [(name[-sign], name[sign]) for _, _, sign in square_edges()]
    levels[0] = (levels[0][0], "step_level")
    levels[1] = ("step_level", levels[1][1])
    edges = [f"{seconds(start)} {{{before}}} {seconds(end)} {{{after}}}"
             for (start, end, _), (before, after) in zip(square_edges(), levels)]
    stimulus = [
        "* input: twice full scale (1.6 V pp differential), held at -0.8 V from the operating point,",
        "* then two periods of a square wave at 26.5625 MHz with 100 ps edges, whose first edge",
        "* is a rising step from the DC overload to step_level and whose later edges each follow",
        "* a held overload of half a period",
        *HARD_OVERLOAD_PARAMETERS,
        f".param overload = {OVERLOAD} step_level = {{overload}} cm_offset = 0 stop_time = {seconds(SQUARE_STOP)}",
        "vvd vd 0 pwl(0 {-overload} " + " ".join(edges) + ")",
        *COMMON_MODE_OFFSET,
    ]
    windows = deck_windows(SQUARE_WINDOWS)
    return sources(stimulus) + control("stop_time", "codes.dat", windows=windows, shunt="1e10", trtol=0.5,
                                       coarse_levels=True)


def step():
    stimulus = [
        "* input: twice full scale (1.6 V pp differential), held at +0.8 V from the operating point,",
        "* a falling step with a 100 ps edge to -0.8 V held for half a period of 26.5625 MHz, three",
        "* cycles of twice full scale at 98.4375 MHz from that negative peak, a 100 ps edge to",
        "* -0.6 V held as long, and three cycles of 1.5 times full scale (1.2 V pp) at 98.4375 MHz",
        "* from that negative peak; the falling step goes to step_level",
        *HARD_OVERLOAD_PARAMETERS,
        f".param fnyquist = {F_NYQUIST:.6g} overload = {OVERLOAD} middle = {MIDDLE} step_level = {{-overload}}"
        f" cm_offset = 0 stop_time = {seconds(STEP_STOP)}",
        f".param tfirst = {seconds(T_FIRST)} edge = {EDGE * 1e12:.0f}p tdouble = {seconds(STEP_DOUBLE)}"
        f" tmove = {seconds(STEP_MOVE)} tmiddle = {seconds(STEP_MIDDLE)}",
        ".param fall_level = {step_level}",
        "bvd vd 0 v = time < tdouble ? overload + (fall_level - overload) * min(max((time - tfirst) / edge, 0), 1) :"
        " time < tmove ? -overload * cos(2 * pi * fnyquist * (time - tdouble)) :"
        " time < tmiddle ? -overload + (overload - middle) * min(max((time - tmove) / edge, 0), 1) :"
        " -middle * cos(2 * pi * fnyquist * (time - tmiddle))",
        *COMMON_MODE_OFFSET,
    ]
    windows = deck_windows(STEP_WINDOWS)
    return sources(stimulus) + control("stop_time", "codes.dat", windows=windows, shunt="1e10", trtol=0.5,
                                       coarse_levels=True)


# converter_recovery: twice full scale held at DC from the operating point past the first valid
# word, then a 100 ps edge to the middle of code RECOVERY_CODE, 0.9 ns before a sampling edge,
# held for RECOVERY_EDGES sampling edges
PERIOD = 1 / FS
LSB = 0.0125
RECOVERY_CODE = 47
RECOVERY_LEVEL = (RECOVERY_CODE + 0.5) * LSB - 0.4
# sampling edges fall at 2.5 ns + k x 5 ns, and the one at 37.5 ns samples word 9, two after the
# first valid one
RECOVERY_FIRST_EDGE = 37.5e-9
RECOVERY_STEP = RECOVERY_FIRST_EDGE - 0.9e-9 - EDGE
RECOVERY_EDGES = 11
# the last judged word appears 12.5 ns after its sampling edge
RECOVERY_STOP = RECOVERY_FIRST_EDGE + (RECOVERY_EDGES - 1) * PERIOD + 12.5e-9 + 2e-9
RECOVERY_WINDOWS = (
    ("vce_recovery_v", 0.0, RECOVERY_STOP, "the step from twice full scale at DC into the range"),
)


def recovery_input(time):
    """converter_recovery's differential input (V) at time (s)."""
    import numpy as np
    time = np.asarray(time, dtype=float)
    return -OVERLOAD + (RECOVERY_LEVEL + OVERLOAD) * np.clip((time - RECOVERY_STEP) / EDGE, 0, 1)


def recovery():
    stimulus = [
        "* input: twice full scale (-0.8 V) held at DC from the operating point past the first valid",
        f"* word, then a 100 ps edge at {seconds(RECOVERY_STEP)} to the middle of code {RECOVERY_CODE}"
        f" ({RECOVERY_LEVEL * 1e3:.3f} mV), which ends",
        f"* 0.9 ns before the sampling edge at {seconds(RECOVERY_FIRST_EDGE)}, held for {RECOVERY_EDGES} sampling edges",
        "* The node shunt below is converter_square's, from the same operating point. With it a thousand",
        "* times weaker (1e13) this deck at fast read the highest VCE within 0.001 mV and the same words",
        "* (doc/notes/operating-range.md).",
        f".param overload = {OVERLOAD} level = {RECOVERY_LEVEL:.6g}",
        f"vvd vd 0 pwl(0 {{-overload}} {seconds(RECOVERY_STEP)} {{-overload}} {seconds(RECOVERY_STEP + EDGE)} {{level}})",
        "einp inp_s 0 vol='vcm + v(vd) / 2'",
        "einn inn_s 0 vol='vcm - v(vd) / 2'",
    ]
    windows = deck_windows(RECOVERY_WINDOWS)
    return sources(stimulus) + control(seconds(RECOVERY_STOP), "codes.dat", windows=windows, shunt="1e10",
                                       trtol=0.5, coarse_levels=True)


def vce_window_lines(pairs, devices, windows):
    """Control lines that print each window's highest VCE over every (collector, emitter) pair,
    and the device that reaches it. The mask puts every time point outside the window 10 V down."""
    lines = []
    for number, (figure, start, stop, what) in enumerate(windows):
        lines += [
            "",
            f"* highest VCE in {what}",
            f"let window = (time ge {start}) * (time lt {stop})",
            "let outside = -10 * (1 - window)",
            *vce_lines(pairs, figure=figure, masked=True),
            *highest_device_lines(devices, highest=figure, label=f"highest VCE in {what}", names=number == 0),
        ]
    return lines


def write(name, title, body, generator="tools/gen_converter_benches.py"):
    text = "\n".join([title, f"* Generated by {generator}; edit the generator, not this file.", "", *body]) + "\n"
    path = ROOT / "benches" / name
    path.write_text(text)
    print(f"wrote {path}")


# the run that shows SLIF's DC sweep independent of its node shunt
FRONTEND_DC_SHUNT_RUN = [
    "* With it a thousand times weaker (1e13) the deck at fast gave the DNL and INL within",
    "* 0.0001 LSB, the LSB within 0.001 mV and every coarse threshold within 0.03 mV of the",
    "* deck's figures (doc/notes/coarse-quad-keep-alive.md).",
]


def frontend_dc(converter=SLIF, units=True):
    """The DC sweep, on the converter's cells unit by unit for the mismatch samples, or merged."""
    inputs = comparator_inputs(converter)
    labels = [name.removeprefix("xcmp") for name, _, _ in inputs]
    if units:
        blocks = list(dict.fromkeys(UNIT_BLOCKS[cell] for cell in converter.unit_cells))
        note = f"converter, with {', '.join(blocks[:-1])} and {blocks[-1]} unit by unit, so that every unit draws its own mismatch"
        build = [
            *textwrap.wrap(note, width=92, initial_indent="* ", subsequent_indent="* "),
            *top_copy(f"{converter.top}_units", swaps=unit_swaps(converter), converter=converter),
            "xslif " + " ".join(converter.ports) + f" {converter.top}_units",
        ]
    else:
        build = [
            "* converter, with its parallel units merged",
            f".include ../spice/{converter.top}.spice",
            "xslif " + " ".join(converter.ports) + f" {converter.top}",
        ]
    lines = [
        "* supplies and reference",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        converter.reft,
        "vreft reft_s 0 {reft}",
        "rreft reft_s reft 2",
        "vbg bg 0 1.2",
        "xrext bg sense 0 rppd w=2u l=92u",
        "vsense sense 0 0",
        "firef 0 iref vsense 1",
        "",
        "* clock held low, so every master latch tracks and loads the ring as in operation",
        "vclkp clkp_s 0 1.45",
        "vclkn clkn_s 0 1.75",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        "",
        "* differential input through 50 ohm a side",
        f"* The sweep starts at a balanced input, runs down to -{converter.sweep_v} V and records the pass back up",
        f"* to +{converter.sweep_v} V. From the zero starting state the operating point converges at a balanced",
        f"* input in draws where it failed at -{converter.sweep_v} V, with every stage driven hard to one side.",
        "vpath path 0 0",
        f"bvd vd 0 v = v(path) < {converter.sweep_v} ? -v(path) : v(path) - {2 * converter.sweep_v:.1f}",
        "einp inp_s 0 vol='vcm + v(vd) / 2'",
        "einn inn_s 0 vol='vcm - v(vd) / 2'",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        *build,
        "",
        "* convergence aids",
        "* A 10 Gohm shunt on every node lets the operating point of the mismatch samples converge",
        "* by gmin stepping. It draws at most 0.3 nA a node, far below any level that is measured.",
        *(FRONTEND_DC_SHUNT_RUN if converter == SLIF else []),
        ".option klu rshunt=1e10",
        "* With the extracted, self-heated input core one mismatch sample's operating point failed,",
        "* with 'singular matrix' at the internal node of the 12.5 ohm ladder segment next to the",
        "* sink, until the taps were given their nominal levels (25 mV a segment below REFT) as",
        "* the starting guess. The samples and corners that converged without these starting levels",
        "* gave the same figures with them (doc/notes/frontend-dc-operating-point.md).",
        "* The clock buffer starts at its held levels too. Without them one corner or sample",
        "* failed every fallback of the operating point with the 0.25 V receiver swing, and which",
        "* one moved with each set of starting levels; with them the three corners and the 20",
        "* samples converged (doc/notes/frontend-dc-operating-point.md).",
        "* The slave latches get no starting state. ngspice pays for every nodeset node in each",
        "* Newton step of the operating point, and the slaves' 42 nodes doubled the operating",
        "* point's CPU time, while the masters, which the sweep reads, came out the same.",
        tap_levels(converter=converter),
        clock_held_levels(converter=converter),
        *collector_levels(converter=converter),
        ".control",
        f"dc vpath 0 {3 * converter.sweep_v:.1f} {converter.sweep_step}",
        "let input = v(vd)",
        "",
        "* comparator inputs",
        *[f"let in{label} = v(xslif.{plus}) - v(xslif.{minus})" for label, (_, plus, minus) in zip(labels, inputs)],
        "",
        "* master outputs, which track with the clock held",
        *[f"let m{label} = v(xslif.{name}.mp) - v(xslif.{name}.mn)" for label, (name, _, _) in zip(labels, inputs)],
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transfer.dat input " + " ".join(f"in{label}" for label in labels) + " " + " ".join(f"m{label}" for label in labels),
        ".endc",
        "",
        ".end",
    ]
    return lines


def short_sine8(cycles, frequency, start_note):
    """SLIF8's 32-sample coherent sine of cycles cycles, from its reset."""
    stimulus = [
        f"* input: coherent sine, {cycles} cycles in 32 samples ({frequency}), 0.78 V pp differential",
        f"* It starts at its negative peak, as {start_note} does.",
        f".param samples = 32 cycles = {cycles} fin = {{cycles * fs / samples}} amplitude = {AMPLITUDE}",
        "vinp inp_s 0 sin({vcm} {amplitude / 2} {fin} 0 0 -90)",
        "vinn inn_s 0 sin({vcm} {-amplitude / 2} {fin} 0 0 -90)",
    ]
    # 4 cycles of reset, 3 of latency, 32 samples and 2 spare
    return sources(stimulus, SLIF8) + control("205n", "codes.dat", SLIF8, shunt="1e12")


def converter8_short():
    return short_sine8(5, "31.25 MHz", "SLIF's sine")


def converter8_fast():
    return short_sine8(15, "93.75 MHz", "the short sine")


@dataclass(frozen=True)
class Segmented:
    """A long record that runs as segments side by side, each from its own operating point and
    reset. Segment k reads stride + overlap samples from record sample k x stride on, so its
    last overlap samples are the next segment's first. A circular record's last segment
    overlaps the first, and a ramp's last segment adds its overlap to the record.

    Codes are read from sample index 8 + warmup on, after 4 cycles of reset, 3 of latency and
    the warm-up, because the converter settles within about 11 cycles of its clock's start
    (doc/notes/slif8-segments.md).
    """
    deck: str
    segments: int
    stride: int
    circular: bool
    overlap: int = 4
    warmup: int = 8

    @property
    def read(self):
        return self.stride + self.overlap

    @property
    def first_read(self):
        return 8 + self.warmup

    @property
    def stop(self):
        # one spare cycle after the last sample read, as the short sine
        return f"{(self.first_read + self.read + 1) * 5}n"


# 128 samples in 4 segments of 32, the same sine run whole, and a ramp of 532 samples in 8 of 66
SINE8_SEGMENTS = Segmented("converter8_sine_segment.spice", segments=4, stride=32, circular=True)
SINE8_WHOLE = Segmented("converter8_sine.spice", segments=1, stride=128, circular=True, overlap=0)
RAMP8_SEGMENTS = Segmented("converter8_ramp_segment.spice", segments=8, stride=66, circular=False)
FIRST_LINE = ".param first = 0"


def sine8_stimulus():
    return [
        "* input: coherent sine, 17 cycles in 128 samples (26.5625 MHz), 0.78 V pp differential,",
        "* advanced by first samples, so that a segment's samples are the record's from sample",
        "* first on",
        "* The operating point failed at a balanced input in one segment of four, and converged in",
        "* another only by true gmin stepping. Every run therefore starts at the negative peak, where",
        "* the short sine's operating point converges, and blends into its own part of the sine over",
        "* the first two cycles of reset.",
        f".param samples = 128 cycles = 17 fin = {{cycles * fs / samples}} amplitude = {AMPLITUDE}",
        FIRST_LINE,
        "* phase in turns, a quarter turn early to start at the negative peak",
        ".param phase = {cycles * first / samples - 0.25} lead = {2 * tclk}",
        "bvd vd 0 v = amplitude * (time < lead ? (1 - cos(pi * time / lead)) / 2 * sin(2 * pi * (fin * time + phase))"
        " - (1 + cos(pi * time / lead)) / 2 : sin(2 * pi * (fin * time + phase)))",
        "einp inp_s 0 vol='vcm + v(vd) / 2'",
        "einn inn_s 0 vol='vcm - v(vd) / 2'",
    ]


def converter8_sine():
    return sources(sine8_stimulus(), SLIF8) + control(SINE8_WHOLE.stop, "codes.dat", SLIF8, shunt="1e12")


def converter8_sine_segment():
    return sources(sine8_stimulus(), SLIF8) + control(SINE8_SEGMENTS.stop, "codes.dat", SLIF8, shunt="1e12")


def converter8_ramp_segment():
    stimulus = [
        "* input: ramp of 0.5 LSB (1.5625 mV) a sample, advanced by first samples, so that the",
        "* record's samples 0 to 531 read about -0.416 V to +0.414 V",
        "* The DNL rows hold every code at least 0.5 LSB wide, so a step of 0.5 LSB cannot skip one.",
        "* Every segment starts at the bottom of the ramp, where the operating point converges, and",
        "* joins its own part of the ramp over the first two cycles of reset.",
        ".param step = 1.5625m start = -0.435",
        FIRST_LINE,
        f".param stop_time = {RAMP8_SEGMENTS.stop} lead = {{2 * tclk}}",
        ".param joined = {start + (first + 2) * step} high = {start + (first + stop_time / tclk) * step}",
        "vinp inp_s 0 pwl(0 {vcm + start / 2} {lead} {vcm + joined / 2} {stop_time} {vcm + high / 2})",
        "vinn inn_s 0 pwl(0 {vcm - start / 2} {lead} {vcm - joined / 2} {stop_time} {vcm - high / 2})",
    ]
    return sources(stimulus, SLIF8) + control(RAMP8_SEGMENTS.stop, "codes.dat", SLIF8, shunt="1e12")


if __name__ == "__main__":
    write("converter8_sine.spice", "SLIF8 converter: coherent sine at 26.5625 MHz, 128 samples", converter8_sine())
    write(SINE8_SEGMENTS.deck, "SLIF8 converter: one segment of the coherent sine at 26.5625 MHz", converter8_sine_segment())
    write(RAMP8_SEGMENTS.deck, "SLIF8 converter: one segment of the ramp over all codes", converter8_ramp_segment())
    write("converter8_short.spice", "SLIF8 converter: coherent sine at 31.25 MHz, 32 samples", converter8_short())
    write("converter8_fast.spice", "SLIF8 converter: coherent sine at 93.75 MHz, 32 samples", converter8_fast())
    write("frontend8_dc.spice", "SLIF8 front end: DC transfer from the input to every comparator",
          frontend_dc(SLIF8, units=False))
    write("frontend8_dc_units.spice", "SLIF8 front end: DC transfer to every comparator, unit by unit for mismatch",
          frontend_dc(SLIF8))
    write("converter_sine.spice", "SLIF converter: coherent sine at 26.5625 MHz", sine())
    write("converter_ramp.spice", "SLIF converter: slow ramp for missing codes", ramp())
    write("converter_overload.spice", "SLIF converter: full scale near Nyquist and twice full scale", overload())
    write("converter_square.spice", "SLIF converter: square wave of twice full scale from a DC overload", square())
    write("converter_step.spice", "SLIF converter: step from twice full scale at DC and overloads near Nyquist", step())
    write("converter_recovery.spice", "SLIF converter: recovery from twice full scale at DC into the range",
          recovery())
    write("frontend_dc.spice", "SLIF front end: DC transfer from the input to every comparator", frontend_dc())
