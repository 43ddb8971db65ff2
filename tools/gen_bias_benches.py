#!/usr/bin/env python3
"""Write the bias loop, power-up and stopped-clock benches of SLIF and SLIF8."""
from pathlib import Path

from gen_converter_benches import (COARSE_COLLECTOR_NODESET, SLIF, SLIF8, bias_levels, clock_held_levels, slave_holds, step_pacer, supplies, tap_levels, top_copy,
                                   vce_device_lines, write)
from npn_pairs import unique_devices, unique_pairs

ROOT = Path(__file__).resolve().parent.parent
LOOPS = ["vbh", "vbl"]


def probed_top(converter=SLIF):
    """The top level as a subcircuit TOP_probed, with each reference base on a port of its own."""
    def bias(words):
        # take the second VBH and VBL, the reference bases, to the new ports
        for loop in LOOPS:
            last = max(index for index, word in enumerate(words) if word.lower() == loop)
            words[last] = f"{loop}sense"
        return " ".join(words)
    return top_copy(f"{converter.top}_probed", [f"{loop}sense" for loop in LOOPS], {"xbias": bias}, converter)


def encoder_loads(converter):
    return [
        "* encoder inputs and their wiring",
        *[f"c{node} {node} 0 10f" for node in [*converter.fine, *converter.coarse]],
        "cdclk dclk 0 50f",
    ]


def converter_instance(converter, extra_ports=(), cell=None):
    ports = [*converter.ports, *extra_ports]
    return "xslif " + " ".join(ports) + f" {cell or converter.top}"


MID_SCALE = [
    "* input at mid-scale through 50 ohm a side",
    "vinp inp_s 0 {vcm}",
    "vinn inn_s 0 {vcm}",
]


def mid_code(converter):
    """The input half an LSB above mid-scale, at the middle of the code above the middle transition."""
    half_lsb = 0.8 / 2 ** converter.bits / 2
    code = 2 ** (converter.bits - 1)
    return [
        f"* input at the middle of code {code}, half an LSB above mid-scale, through 50 ohm a side",
        "* With the input at mid-scale a fine comparator sits exactly at its threshold, and the",
        "* operating point with the slave latches held by .ic failed at tt by every fallback",
        "* (doc/notes/clock8-stopped-operating-point.md).",
        f"vinp inp_s 0 {{vcm + {half_lsb / 2:g}}}",
        f"vinn inn_s 0 {{vcm - {half_lsb / 2:g}}}",
    ]


def references(clock, converter=SLIF, stimulus=MID_SCALE):
    return [
        *supplies(converter=converter),
        *clock,
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        "",
        *stimulus,
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        *encoder_loads(converter),
    ]


def bias_loop(converter=SLIF):
    lines = references([
        "* clock held with CLKP low, so every master tracks",
        "vclkp clkp_s 0 1.45",
        "vclkn clkn_s 0 1.75",
    ], converter)
    lines += [
        "",
        "* converter with its reference bases brought out",
        f".include ../spice/{converter.top}.spice",
        *probed_top(converter),
        converter_instance(converter, [f"{loop}_sense" for loop in LOOPS], f"{converter.top}_probed"),
        "",
        "* loop probes, a series source and a shunt current at each reference base",
    ]
    for loop in LOOPS:
        lines += [f"vprobe_{loop} {loop}_sense xslif.{loop} dc 0 ac 0", f"iprobe_{loop} 0 {loop}_sense dc 0 ac 0"]
    lines += [
        "",
        "* Each ac run finds its own operating point. VCAS is a resistor line with a sink on VBH,",
        "* so it is no loop of its own.",
        "* With the receiver's 0.25 V swing every ac operating point at tt failed until each slave",
        "* latch got a state and the ladder taps their nominal levels as the starting guess.",
        *slave_holds(".nodeset", converter=converter),
        tap_levels(converter=converter),
        ".option klu",
        ".save " + " ".join(f"v({loop}_sense) i(vprobe_{loop})" for loop in LOOPS),
        ".control",
    ]
    for index, loop in enumerate(LOOPS):
        voltage = f"ac{2 * index + 1}"
        lines += [
            f"* loop gain of {loop.upper()} by Tian's method, voltage then current injection",
            f"alter vprobe_{loop} acmag=1",
            "ac dec 40 10k 100g",
            f"alter vprobe_{loop} acmag=0",
            f"alter iprobe_{loop} acmag=1",
            "ac dec 40 10k 100g",
            f"alter iprobe_{loop} acmag=0",
            f"let av = {voltage}.v({loop}_sense)",
            f"let ai = {voltage}.i(vprobe_{loop})",
            f"let bv = v({loop}_sense)",
            f"let bi = i(vprobe_{loop})",
            "let gain = -1 / (1 - 1 / (2 * (ai * bv - av * bi) + av + bi))",
            "let gain_db = db(gain)",
            "let gain_phase = cph(gain) * 180 / pi",
            f"let {loop}_dc_gain_db = gain_db[0]",
            f"meas ac {loop}_crossover_hz when gain_db=0 fall=1",
            f"meas ac {loop}_phase_deg find gain_phase at={loop}_crossover_hz",
            f"let {loop}_margin_deg = 180 + {loop}_phase_deg",
            f"let {loop}_crossover_mhz = {loop}_crossover_hz / 1e6",
            f"print {loop}_dc_gain_db {loop}_crossover_mhz {loop}_margin_deg",
            "",
        ]
    lines += [
        "* least margin of the two loops",
        "let phase_margin_deg = ac2.vbh_margin_deg",
        "if ac4.vbl_margin_deg lt phase_margin_deg",
        "  let phase_margin_deg = ac4.vbl_margin_deg",
        "end",
        "print phase_margin_deg",
        ".endc",
        "",
        ".end",
    ]
    return lines


# Clock pin levels of the stopped-clock bench, in the order held: every pair of 1.45, 1.6 and
# 1.75 V, from the low clock phase (0) through the clock stopped at its common mode (4) to the
# high phase (8).
CLOCK_STATES = [(p, n) for n in (1.75, 1.6, 1.45) for p in (1.45, 1.6, 1.75)]

# After each move VBH is back within 1 uV of its final value by 45 ns at tt and slow, and
# every latch within 1 mV by 3 ns, so each state is held for 60 ns and read 0.5 ns before
# the next move.
HOLD_NS = 60


def clock_pwl(pin):
    """Each state held for HOLD_NS, with 50 ps moves between states, the clock's own edge.

    With 1 ns moves the run stopped at tt with 'timestep too small' as CLKP rose to CLKN's
    level, while every master latch regenerated at once (doc/notes/clock-stopped-sweep.md).
    """
    points = []
    for index, state in enumerate(CLOCK_STATES):
        start = index * HOLD_NS
        points += [f"{start + 0.05 if index else 0:g}n {state[pin]}", f"{start + HOLD_NS}n {state[pin]}"]
    return "pwl(" + " ".join(points) + ")"


# the coarse quads' collector nodes a Vbe under VCAS, where their keep-alive resistors hold them
COARSE_COLLECTOR_LEVELS = [
    "* With the coarse quads' keep-alive resistors the operating point at fast failed by every",
    "* stepping method, ngspice naming xbias.xqr1d, and converged once those quads' collector",
    "* nodes also started a Vbe under VCAS (doc/notes/coarse-quad-keep-alive.md).",
    COARSE_COLLECTOR_NODESET,
]


def clock_stopped(converter=SLIF):
    found = unique_devices(converter.top, "xslif", converter.ports)
    pairs = [pair for pair, _ in found]
    lines = references([
        "* clock pins, held at each pair of allowed levels in turn",
        f"vclkp clkp_s 0 {clock_pwl(0)}",
        f"vclkn clkn_s 0 {clock_pwl(1)}",
    ], converter, MID_SCALE if converter == SLIF else mid_code(converter))
    lines += [
        "",
        "* converter",
        f".include ../spice/{converter.top}.spice",
        converter_instance(converter),
        "",
        "* With CLKP low every slave latch holds and has a metastable DC solution as well as its",
        "* two stable ones. As in the converter benches, .ic without uic holds each slave in one",
        "* stable state for the operating point alone. A DC sweep through the nine states failed",
        "* at some of them at tt and fast; in a slow transient each latch settles as it would",
        "* when a clock stops (doc/notes/clock-stopped-sweep.md).",
        *slave_holds(converter=converter),
        "* With the receiver's 0.25 V swing the operating point at fast failed until the ladder",
        "* taps were given their nominal levels as the starting guess, as in frontend_dc.",
        tap_levels(converter=converter),
        "* With the cascoded receiver it failed again at fast, and converged once the clock buffer",
        "* also started at its levels for the first state, CLKP low and CLKN high.",
        clock_held_levels(converter=converter),
        *bias_levels(converter=converter),
        *(COARSE_COLLECTOR_LEVELS if converter == SLIF else []),
        "",
        "* With the default trtol the step doubled from 4 to 34 ps through the instant after a move",
        "* at which every master regenerates at once, and at fast Newton then failed from a point",
        "* off the trajectory. trtol = 1, as ngspice sets it in the converter benches, and a step",
        "* pacer 20 to 120 ps into every move resolve the clock driver's peak there",
        "* (doc/notes/transient-step-study.md).",
        *([
            "* With the redrawn front end the operating point at fast failed again: dynamic gmin",
            "* stepping failed, and true gmin stepping gave up because some of its steps needed more",
            "* than ngspice's default 50 Newton iterations (itl2). With 500 it completes, and at tt",
            "* it gives the same solution to the printed digit (doc/notes/operating-point-draws.md).",
        ] if converter == SLIF else []),
        f".option klu{' itl2=500' if converter == SLIF else ''} itl4=100 method=gear trtol=1",
        *step_pacer(f"{HOLD_NS}n", "70p", "25p", "0.1p"),
        ".save i(vdvdd)",
        *saves(pairs, ["xslif.vbh", "dclk", "clkp", "clkn"]),
        "",
        ".control",
        "* Each state is read at its end.",
        f"tran 0.1n {len(CLOCK_STATES) * HOLD_NS}n 0 1n",
        "",
    ]
    states = len(CLOCK_STATES)
    lines += [f"let vbh = vector({states})", f"let idvdd = vector({states})"]
    for index in range(states):
        at = f"{(index + 1) * HOLD_NS - 0.5}n"
        lines += [f"meas tran vbh_{index} find v(xslif.vbh) at={at}",
                  f"meas tran idvdd_{index} find i(vdvdd) at={at}",
                  f"let vbh[{index}] = vbh_{index}",
                  f"let idvdd[{index}] = idvdd_{index}"]
    lines += [
        f"meas tran dclk_stopped_v find v(dclk) at={5 * HOLD_NS - 0.5}n",
        "",
        "* VBH against the mean of the two clock phases (states 0 and 8)",
        "let vbh_running = (vbh[0] + vbh[8]) / 2",
        "let vbh_stopped_v = vbh[4]",
        "let vbh_deviation_mv = maximum(abs(vbh - vbh_running)) * 1e3",
        "let dvdd_current_ua = maximum(-idvdd) * 1e6",
        "print vbh_running vbh_stopped_v vbh_deviation_mv dclk_stopped_v dvdd_current_ua",
        "",
        "* every npn's VCE over the whole run, moves between states included",
    ]
    pairs_lines = vce_lines(pairs)
    lines += [line for line in pairs_lines if "envelope" not in line]
    lines += vce_device_lines(converter, [device for _, device in found])
    lines += [".endc", "", ".end"]
    return lines


def pwl(events, signal):
    """A PWL source from events of (start, ramp, {signal: level})."""
    level, points = "0", ["0 0"]
    for start, ramp, levels in events:
        if signal in levels:
            if start > 0:
                points.append(f"{start:g}u {level}")
            points.append(f"{round(start + ramp, 3):g}u {levels[signal]}")
            level = levels[signal]
    return "pwl(" + " ".join(points) + ")"


def smooth_min(a, b):
    """min(a, b) with its corner rounded over about 20 mV, since a kink stops the transient."""
    return f"({b} - 0.02 * ln(1 + exp(({b} - ({a})) / 0.02)))"


def powerup_sources(events, converter=SLIF):
    headroom = smooth_min("v(avdd) - 0.2", "{reft}")
    return [
        "* supplies",
        f"vavdd avdd 0 {pwl(events, 'avdd')}",
        f"vdvdd dvdd 0 {pwl(events, 'dvdd')}",
        "",
        "* enables of the receiver's IREF source and reference buffer",
        f"viref_on iref_on 0 {pwl(events, 'iref')}",
        f"vreft_on reft_on 0 {pwl(events, 'reft')}",
        "",
        "* IREF from the receiver, a 1.2 V bandgap over rppd mirrored by a PMOS output on AVDD",
        "* The output loses its current over the last 0.3 V of headroom below AVDD, as its PMOS",
        "* leaves saturation, so nothing reaches the pin before AVDD rises. Every limit here is",
        "* smooth, to keep the sources free of kinks.",
        "vbg bg 0 1.2",
        "xrext bg sense 0 rppd w=2u l=92u",
        "vsense sense 0 0",
        "biref avdd iref i = v(iref_on) * i(vsense) * 0.5 * (1 + tanh((v(avdd) - v(iref) - 0.15) / 0.075))",
        "ciref iref 0 0.5p",
        "riref iref 0 100meg",
        "",
        "* REFT from the receiver's buffer on AVDD, 0.2 V below AVDD at most, through 2 ohm",
        converter.reft,
        f"breft reft_s 0 v = v(reft_on) * 0.02 * ln(1 + exp({headroom} / 0.02))",
        "rreft reft_s reft 2",
        "",
        "* clock parked with CLKP low and the input at mid-scale, both driven from AVDD",
        "* The clock source keeps CLKP 0.3 V below CLKN as AVDD rises.",
        f"bclkp clkp_s 0 v = {smooth_min('1.45', 'v(avdd) - 0.3')}",
        f"bclkn clkn_s 0 v = {smooth_min('1.75', 'v(avdd)')}",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        f"binp inp_s 0 v = {smooth_min('{vcm}', 'v(avdd)')}",
        f"binn inn_s 0 v = {smooth_min('{vcm}', 'v(avdd)')}",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        *encoder_loads(converter),
        "",
        "* converter",
        f".include ../spice/{converter.top}.spice",
        converter_instance(converter),
    ]


# Highest AVDD at which IREF and REFT may be switched on or off
IREF_ON = 1.4

# Hold after a step that ends at full AVDD. At every corner VBH is within 0.1 mV of its
# final value by 13 ns, VBL by 23 ns and every latch by the end of the step, so 50 ns gives
# twice the slowest.
SETTLED = 0.05

# Orders of power-up and power-down, as (label, [(ramp us, {signal: level}, hold us)]), run
# one after another. Holds at or below 1.4 V stay as they were, because there the IREF pin
# floats or VBH is still moving at the slow corner, and the VBH follower's VCE at the next
# IREF-on, the highest of two orders at tt, grows with the time since the source let go.
ORDERS = [
    ("early", [
        (0.5, {"dvdd": "{dvdd}"}, 0.0),
        (0.1, {"iref": 1, "reft": 1}, 0.4),
        (2.0, {"avdd": "{vdd}"}, SETTLED),
        (0.5, {"dvdd": 0}, SETTLED),
        (2.0, {"avdd": 0}, 0.5),
        (0.1, {"iref": 0, "reft": 0}, 0.4),
    ]),
    ("late", [
        (1.0, {"avdd": IREF_ON}, 0.5),
        (0.5, {"iref": 1}, 0.5),
        (0.5, {"reft": 1}, 0.5),
        (1.0, {"avdd": "{vdd}"}, SETTLED),
        (0.5, {"dvdd": "{dvdd}"}, SETTLED),
        (1.0, {"avdd": IREF_ON}, 0.5),
        (0.5, {"reft": 0}, 0.5),
        (0.5, {"iref": 0}, 0.5),
        (1.0, {"avdd": 0}, 0.5),
        (0.5, {"dvdd": 0}, 0.5),
    ]),
    ("reference_first", [
        (0.1, {"reft": 1}, 0.4),
        (1.0, {"avdd": IREF_ON}, 0.5),
        (0.5, {"iref": 1}, 0.5),
        (1.0, {"avdd": "{vdd}"}, SETTLED),
        (0.5, {"dvdd": "{dvdd}"}, SETTLED),
        (1.0, {"avdd": IREF_ON}, 0.5),
        (0.5, {"iref": 0}, 0.5),
        (1.0, {"avdd": 0}, 0.5),
        (0.1, {"reft": 0}, 0.4),
        (0.5, {"dvdd": 0}, 0.5),
    ]),
]


def schedule():
    """Each order's start, and every step as (start us, ramp us, {signal: level}), and the end."""
    time, starts, events = 0.0, [], []
    for _, order in ORDERS:
        starts.append(round(time, 3))
        for ramp, levels, hold in order:
            events.append((round(time, 3), ramp, levels))
            time += ramp + hold
    return starts, events, round(time, 3)


def powerup(converter=SLIF):
    found = unique_devices(converter.top, "xslif", converter.ports)
    pairs = [pair for pair, _ in found]
    starts, events, stop = schedule()
    lines = powerup_sources(events, converter)
    lines += [
        "",
        "* The supplies ramp over microseconds, far slower than any bias node settles. Steps",
        "* of up to 50 ns followed every node but stopped the run with 'timestep too small' as",
        "* AVDD passed about 1.6 V at tt, although with 1 ns steps no node moved by more than",
        "* 12 mV a nanosecond there; most likely a long step was accepted on a point from which",
        "* no shorter one converged. A 5 ns maximum step runs through (doc/notes/powerup-timestep.md).",
        ".option klu itl4=100 method=gear",
        ".save i(vavdd)",
        *saves(pairs, ["avdd", "dvdd", "iref", "reft", "xslif.vbh", "xslif.vbl"]),
        "",
        ".control",
        f"tran 5n {stop:g}u 0 5n uic",
        "",
        *vce_lines(pairs),
        *vce_device_lines(converter, [device for _, device in found]),
        "",
        "* highest VCE in each order",
    ]
    for index, (label, _) in enumerate(ORDERS):
        end = starts[index + 1] if index + 1 < len(ORDERS) else stop
        lines += [f"meas tran vce_{label}_v max envelope from={starts[index]:g}u to={end:g}u"]
    lines += [".endc", "", ".end"]
    return lines


def vce_lines(pairs):
    """Every npn's VCE at every time point, as one envelope vector and its maximum."""
    lines = [
        "* highest collector-emitter voltage of every npn",
        f"let vce = vector({len(pairs)})",
        "let envelope = 0 * time - 10",
    ]
    for index, (collector, emitter) in enumerate(pairs):
        c = f"v({collector})" if collector != "0" else "0"
        e = f"v({emitter})" if emitter != "0" else "0"
        lines += [
            f"let each = {c} - {e}",
            f"let vce[{index}] = maximum(each)",
            "let envelope = envelope + (each gt envelope) * (each - envelope)",
        ]
    return lines + ["let vce_max_v = maximum(vce)", "print vce_max_v"]


def saves(pairs, extra):
    nodes = sorted({node for pair in pairs for node in pair if node != "0"} | set(extra))
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


# each deck's file, title, generator and converter
DECKS = [
    ("bias_loop.spice", "SLIF bias reference loops: loop gain and phase margin", bias_loop, SLIF),
    ("powerup.spice", "SLIF power-up and power-down in every allowed order", powerup, SLIF),
    ("clock_stopped.spice", "SLIF with the clock stopped and parked", clock_stopped, SLIF),
    ("bias8_loop.spice", "SLIF8 bias reference loops: loop gain and phase margin", bias_loop, SLIF8),
    ("powerup8.spice", "SLIF8 power-up and power-down in every allowed order", powerup, SLIF8),
    ("clock8_stopped.spice", "SLIF8 with the clock stopped and parked", clock_stopped, SLIF8),
]

if __name__ == "__main__":
    for name, title, deck, converter in DECKS:
        write(name, title, deck(converter), "tools/gen_bias_benches.py")
