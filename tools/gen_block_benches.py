#!/usr/bin/env python3
"""Write the ring, front-end and ladder block benches of SLIF and SLIF8."""
import re
from dataclasses import dataclass

from gen_converter_benches import (SLIF, SLIF8, Converter, clock_held_levels, comparator_inputs, slave_holds, supplies,
                                   tap_levels, top_copy, vce_device_lines, vce_lines, write)
from gen_input_core import SINK_UNITS, STAGES
from gen_input_core import SLIF8 as CORE8
from npn_pairs import read_cells, unique_devices


@dataclass(frozen=True)
class Blocks:
    """What the block benches take of a converter beyond its top level: the stand-in for the
    ring's drivers, and the crossings at which the front end's AC bench runs."""
    converter: Converter
    driver: str
    driver_load: str
    load_size: str
    currents: str
    rest_current: str
    signal_current: str
    fold: int
    tap_resistance: bool
    fine_crossing: str
    fine_signal: int
    fine_route: tuple
    coarse_crossing: str
    coarse_output: str
    coarse_nets: tuple
    starting_states: bool
    option_notes: tuple


SLIF_BLOCKS = Blocks(
    converter=SLIF, driver="folder", driver_load="1.6k", load_size="w=1u l=5.88u", currents="2.5 x 125 uA at rest and 125 uA",
    rest_current="312.5u", signal_current="125u", fold=4, tap_resistance=True,
    fine_crossing="-0.025", fine_signal=12,
    fine_route=("* G7 makes this crossing through folder FD, which drives ring taps 12 and 28",
                "* directly, so fine signal 12 carries it."),
    coarse_crossing="-0.1", coarse_output="C24", coarse_nets=("c24p", "c24n"), starting_states=True,
    option_notes=("* With the cascoded clock receiver the coarse path's operating point at -100 mV failed at",
                  "* fast through every fallback. A 10 Gohm shunt on every node, as frontend_dc has, lets it",
                  "* converge by gmin stepping, and draws at most 0.3 nA a node. With it a thousand times",
                  "* weaker (1e13) the deck at fast gave the bandwidth within 0.001 % and the coarse lead",
                  "* within 0.01 ps (doc/notes/coarse-quad-keep-alive.md)."),
)

# The combiners drive SLIF8's ring, each output a 1.33k load that carries one and a half
# of its three 250 uA tails at rest.
SLIF8_BLOCKS = Blocks(
    converter=SLIF8, driver="combiner", driver_load="1.33k", load_size="w=4u l=20.27u", currents="1.5 x 250 uA at rest and 75 uA",
    rest_current="375u", signal_current="75u", fold=9, tap_resistance=False,
    fine_crossing="-0.05", fine_signal=28,
    fine_route=("* Fine signal 28 (ring taps 28 and 60) crosses here too, at transition 112. Its taps lie",
                "* midway between C3 and C0, whose stages G15 and G16 cross 12.5 mV either side. One",
                "* operating point then serves both paths, and it takes most of the run."),
    coarse_crossing="-0.05", coarse_output="CC3", coarse_nets=("ccp3", "ccn3"), starting_states=False,
    option_notes=("* A 10 Gohm shunt on every node, as frontend8_dc has, lets the operating point",
                  "* converge by gmin stepping, and draws at most 0.3 nA a node."),
)


SLAVE_START_NOTE = [
    "* start every slave latch in one state",
    "* With the clock held each slave latch holds and also has a metastable DC solution.",
    "* The nodesets hold only if the first Newton solve converges, and after gmin stepping",
    "* the slaves can end metastable. That does not reach the ring, because with CLKP low",
    "* the slave's input pair has no tail current.",
]


def top_level(converter=SLIF):
    """Every instance line of the top level by instance name, with its nets in lower case and
    VSS as ground, so that a bench can build part of the converter in place."""
    lines = {}
    for line in top_copy(converter.top, converter=converter)[1:-1]:
        words = line.lower().split()
        if words and not words[0].startswith("*"):
            lines[words[0]] = " ".join("0" if word == "vss" else word for word in words)
    return lines


def top_instances(names, converter=SLIF):
    lines = top_level(converter)
    return [lines[name] for name in names]


def cell_instances(cell, converter=SLIF):
    return [name for name, line in top_level(converter).items() if line.split()[-1] == cell]


def ring_nets(converter=SLIF):
    """The ring's driver nets and its taps, as the top level wires them."""
    nets = top_level(converter)["xring"].split()[1:-2]
    taps = [net for net in nets if re.fullmatch(r"t\d+", net)]
    return [net for net in nets if net not in taps], taps


def fine_comparators(converter=SLIF):
    """The comparators on the ring taps, in the top level's order."""
    _, taps = ring_nets(converter)
    return [name for name, plus, _ in comparator_inputs(converter) if plus.lower() in taps]


def front_blocks(converter=SLIF):
    """The bias, the input core and the folding levels, in the top level's order."""
    others = {"xring", "xcoarse", "xclock", *[name for name, _, _ in comparator_inputs(converter)]}
    return [name for name in top_level(converter) if name not in others]


def folder_pairs():
    """Each folder pair's index with the output that its a side drives, from spice/folder.spice."""
    instances = read_cells()["folder"]["instances"]
    return {int(match[1]): nodes[0] for name, nodes, _ in instances if (match := re.fullmatch(r"xq(\d+)a1", name))}


def folders():
    return [name.removeprefix("xf") for name in cell_instances("folder")]


def listed(items):
    return " ".join(str(item) for item in items)


def indented(lines, depth=1):
    return ["  " * depth + line for line in lines]


def millivolts(volts):
    return f"{float(volts) * 1e3:g} mV"


def held_clock(converter=SLIF):
    return [
        "* hold the clock with CLKP low, so every master latch tracks and loads the ring",
        "* The held levels stand for the clock pins parked low, as frontend_dc holds them.",
        "vclkp clkp_s 0 1.45",
        "vclkn clkn_s 0 1.75",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        *top_instances(["xclock"], converter),
        "",
        "* load the fine signals with their comparators, as in the converter",
        *top_instances(fine_comparators(converter), converter),
    ]


def front_end(option, difference, coarse=False, converter=SLIF):
    """Supplies, input and the front end with its ring, held clock and fine comparators, and
    with the coarse channel and its comparators if coarse is set."""
    blocks = [*front_blocks(converter), *(["xcoarse"] if coarse else []), "xring"]
    fine = fine_comparators(converter)
    coarse_comparators = [name for name, _, _ in comparator_inputs(converter) if name.lower() not in fine]
    return [
        "* set the solver",
        *option,
        "",
        *supplies(converter=converter),
        "* drive the input differentially through 50 ohm a side",
        "* VD and the 50 ohm resistors stand for the receiver that drives the input pins.",
        "vcm cm 0 {vcm}",
        f"vd diff 0 {difference}",
        "einp inp_s cm diff 0 0.5",
        "einn inn_s cm diff 0 -0.5",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        "* build the front end",
        *top_instances(blocks, converter),
        "",
        *held_clock(converter),
        *(["", "* load the coarse and overrange outputs with their comparators",
           *top_instances(coarse_comparators, converter)] if coarse else []),
        "",
    ]


def ring_delay(blocks=SLIF_BLOCKS):
    converter = blocks.converter
    drivers, taps = ring_nets(converter)
    points = blocks.fold * 97
    fine = len(converter.fine)

    # The driver nets come first in ngspice's node order. With the supplies ahead of them the
    # delay spread moved in its tenth digit.
    lines = [
        f"* {blocks.driver} loads and output currents",
        f"* Each source and resistor stands for one {blocks.driver} output. The resistor is the {blocks.driver}'s {blocks.driver_load}",
        f"* load, and the source its collector current, {blocks.currents} of",
        f"* folding signal at {blocks.fold} x 97 MHz, phased {360 // len(drivers)} degrees a driver.",
        f".param ffold = {points}e6",
    ]
    for index, net in enumerate(drivers):
        lines += [f"xload{index} avdd {net} 0 rppd {blocks.load_size}",
                  f"ifold{index} {net} 0 dc {blocks.rest_current} ac {blocks.signal_current} {-360 * index // len(drivers)}"]
    # drive REFT where the bias cell returns its VCAS divider there
    bias = top_instances(["xbias"], converter)
    lines += [
        "",
        *supplies(reference="reft" in bias[0].split(), converter=converter),
        "* feed the comparators' bias",
        *bias,
        "",
        "* ring under test",
        *top_instances(["xring"], converter),
        "",
        *held_clock(converter),
        "",
    ]
    if blocks.tap_resistance:
        lines += [
            "* tap test currents",
            *[f"itest{index} 0 {tap} dc 0 ac 0" for index, tap in enumerate(taps)],
            "",
            "* leave the slave latches without a starting state",
            "* With CLKP low a slave holds and its input pair carries no tail current, so whichever of",
            f"* its DC solutions the operating point finds does not reach the ring. Each of the {len(taps) + 1} ac",
            "* analyses below solves the operating point again, and slave nodesets about double that.",
            "",
            ".control",
            "",
            "* source resistance of every tap",
            f"foreach m {listed(range(len(drivers)))}",
            "  alter ifold$m acmag = 0",
            "end",
            f"foreach n {listed(range(len(taps)))}",
            "  alter itest$n acmag = 1",
            "  ac lin 1 1e6 1e6",
            "  let rsrc = real(v(t$n))",
            "  echo source_ohm_tap$n = $&rsrc",
            "  alter itest$n acmag = 0",
            "end",
            f"foreach m {listed(range(len(drivers)))}",
            f"  alter ifold$m acmag = {blocks.signal_current}",
            "end",
            "",
        ]
    else:
        lines += [
            "* shunt every node and leave the slave latches without a starting state",
            "* Without the shunt a try with other series resistors failed every fallback of the",
            "* operating point and ran for minutes as a transient. With it dynamic gmin stepping",
            "* converges at every corner, and starting levels for the slaves and the clock buffer",
            "* only made it slower. The taps' source resistances are left out, because each of",
            f"* their {len(taps)} ac analyses would solve the operating point again.",
            ".option rshunt=1e10",
            "",
            ".control",
            "",
        ]
    lines += [
        "* delay of every fine signal against its static phase",
        f"ac lin {points} 1e6 {points}e6",
        f"let delays = vector({fine})",
        f"foreach n {listed(range(fine))}",
        f"  let k = $n + {len(taps) // 2}",
        "  let phase = cph(v(t$n) - v(t$&k))",
        f"  let delays[$n] = -(phase[{points - 1}] - phase[0]) / (2 * pi * {points}e6) * 1e12",
        "  let this = delays[$n]",
        "  echo delay_ps_fine$n = $&this",
        "end",
        "let delay_spread_ps = maximum(delays) - minimum(delays)",
        "print delay_spread_ps",
        ".endc",
        "",
        ".end",
    ]
    return lines


def folder_knee():
    return [
        *front_end([".option klu"], "0"),
        "* start the ladder taps at their nominal levels",
        "* With the clock receiver's 0.25 V swing the operating point at fast failed, with the",
        "* slave latches given a state and without, until the taps were given their nominal levels,",
        "* 25 mV a segment below REFT, as in frontend_dc. The slaves get no state: with CLKP low",
        "* their input pairs have no tail current, so they do not reach the ring.",
        tap_levels(""),
        "",
        ".control",
        "save v(diff) v(fap) v(fan) v(g8p) v(g8n)",
        "",
        "* sweep the input in 1 mV steps",
        "* G8 makes FA's crossing at +25 mV, the interior one nearest mid-scale. FA's",
        "* neighbouring crossings lie 200 mV away, so the sweep spans 100 mV either side of",
        "* it, where FA reaches its limits.",
        "echo sweeping the +25 mV crossing of FA",
        "dc vd -0.080 0.130 0.001",
        "let fa = v(fap) - v(fan)",
        "let g8 = v(g8p) - v(g8n)",
        "",
        "* find the folder crossing and its gain",
        "meas dc fa_cross when fa=0 cross=1",
        "let below = fa_cross - 0.001",
        "let above = fa_cross + 0.001",
        "meas dc fa_below find fa at=$&below",
        "meas dc fa_above find fa at=$&above",
        "let folder_gain = (fa_above - fa_below) / 0.002",
        "print folder_gain",
        "",
        "* fit a line through the crossing and take the worst deviation",
        "* The deviation is given in % of the fitted line's value at the window's edge.",
        "let dx = v(diff) - fa_cross",
        "let window = abs(dx) le 0.0375",
        "let fa_slope = mean(dx * fa * window) / mean(dx * dx * window)",
        "let linearity_error_pct = 100 * vecmax(abs(fa - fa_slope * dx) * window) / abs(fa_slope * 0.0375)",
        "print linearity_error_pct",
        "",
        "* find where FA first reaches 90 % of each limit",
        "let edge_high = fa_cross + 0.1",
        "let edge_low = fa_cross - 0.1",
        "meas dc limit_high max fa from=$&fa_cross to=$&edge_high",
        "meas dc limit_low min fa from=$&edge_low to=$&fa_cross",
        "let level_high = 0.9 * limit_high",
        "let level_low = 0.9 * limit_low",
        "meas dc knee_high when fa=$&level_high cross=1 from=$&fa_cross",
        "meas dc knee_low when fa=$&level_low cross=last to=$&fa_cross",
        "let knee_high_mv = 1000 * (knee_high - fa_cross)",
        "let knee_low_mv = 1000 * (fa_cross - knee_low)",
        "let knee_mv = knee_high_mv",
        "if knee_low_mv > knee_mv",
        "  let knee_mv = knee_low_mv",
        "end",
        "print knee_mv",
        "",
        "* repeat for the gain stage on its own",
        "echo measuring G8 at its crossing",
        "meas dc g8_cross when g8=0 cross=1",
        "let below = g8_cross - 0.001",
        "let above = g8_cross + 0.001",
        "meas dc g8_below find g8 at=$&below",
        "meas dc g8_above find g8 at=$&above",
        "let stage_gain = (g8_above - g8_below) / 0.002",
        "print stage_gain",
        "let dx = v(diff) - g8_cross",
        "let window = abs(dx) le 0.0375",
        "let g8_slope = mean(dx * g8 * window) / mean(dx * dx * window)",
        "let stage_linear_error_pct = 100 * vecmax(abs(g8 - g8_slope * dx) * window) / abs(g8_slope * 0.0375)",
        "print stage_linear_error_pct",
        ".endc",
        "",
        ".end",
    ]


def least(collector, emitter, figure, device):
    """Lines that lower figure's least VCE to that of device, and name it."""
    return [
        f"let vce = vecmin({collector} - {emitter})",
        f"if vce < {figure}_vce_min_v",
        f"  let {figure}_vce_min_v = vce",
        f'  set {figure}_at = "{device}"',
        "end",
    ]


def highest(collector, emitter, device):
    """Lines that raise the highest VCE to that of device, and name it."""
    return [
        f"let vce = vecmax({collector} - {emitter})",
        "if vce > vce_max_v",
        "  let vce_max_v = vce",
        f'  set vce_max_at = "{device}"',
        "end",
    ]


def stage_headroom():
    inputs = [("sn", "ea1", "qa1_"), ("sp", "ea2", "qa2_"), ("sp", "eb1", "qb1_"), ("sn", "eb2", "qb2_")]
    cascodes = [("g{$k}p", "xcore.sp{$k}", "xcore.qcp{$k}"), ("g{$k}n", "xcore.sn{$k}", "xcore.qcn{$k}")]
    tails = [("xcore.ta{$k}", "xcore.eta{$k}", "xcore.qta{$k}"), ("xcore.tb{$k}", "xcore.etb{$k}", "xcore.qtb{$k}")]
    pairs = folder_pairs()
    stages = f"foreach k {listed(range(STAGES))}"
    sinks = f"foreach i {listed(range(SINK_UNITS))}"
    lines = [
        *front_end([".option klu"], "0"),
        *SLAVE_START_NOTE,
        *slave_holds(".nodeset", both_sides=True, names=fine_comparators(), scope=""),
        "",
        ".control",
        "",
        "* save the terminals of every stage and folder device",
        stages,
        "  save v(xcore.sp{$k}) v(xcore.sn{$k}) v(g{$k}p) v(g{$k}n)",
        "  save v(xcore.ea1_{$k}) v(xcore.ea2_{$k}) v(xcore.eb1_{$k}) v(xcore.eb2_{$k})",
        "  save v(xcore.ta{$k}) v(xcore.tb{$k}) v(xcore.eta{$k}) v(xcore.etb{$k})",
        "end",
        f"foreach f {listed(folders())}",
        "  save v(f{$f}p) v(f{$f}n) v(xf{$f}.ed) v(xf{$f}.etd)",
        f"  foreach i {listed(pairs)}",
        "    save v(xf{$f}.e{$i}a) v(xf{$f}.e{$i}b) v(xf{$f}.t{$i}) v(xf{$f}.et{$i})",
        "  end",
        "end",
        "save v(lt16)",
        sinks,
        "  save v(xcore.esink{$i})",
        "end",
        "",
        "* sweep the full range and 10 % beyond it",
        "echo sweeping the input from -0.44 V to +0.44 V",
        "dc vd -0.44 0.44 0.005",
        "let vce_max_v = 0",
        "set vce_max_at = none",
        "",
        "* input transistors, collectors at sp and sn",
        "echo checking the input transistors",
        "let input_vce_min_v = 10",
        stages,
    ]
    for collector, emitter, device in inputs:
        lines += indented(least(f"v(xcore.{collector}{{$k}})", f"v(xcore.{emitter}_{{$k}})", "input", f"xcore.{device}{{$k}}"))
    for collector, emitter, device in inputs:
        lines += indented(highest(f"v(xcore.{collector}{{$k}})", f"v(xcore.{emitter}_{{$k}})", f"xcore.{device}{{$k}}"))
    lines += [
        "end",
        "print input_vce_min_v",
        "echo least input VCE in $input_at",
        "",
        "* cascodes",
        "echo checking the cascodes",
        "let cascode_vce_min_v = 10",
        stages,
    ]
    for collector, emitter, device in cascodes:
        lines += indented(least(f"v({collector})", f"v({emitter})", "cascode", device))
    for collector, emitter, device in cascodes:
        lines += indented(highest(f"v({collector})", f"v({emitter})", device))
    lines += [
        "end",
        "print cascode_vce_min_v",
        "echo least cascode VCE in $cascode_at",
        "",
        "* gain-stage tails",
        "echo checking the gain-stage tails",
        "let tail_vce_min_v = 10",
        stages,
    ]
    for collector, emitter, device in tails:
        lines += indented(least(f"v({collector})", f"v({emitter})", "tail", device))
    for collector, emitter, device in tails:
        lines += indented(highest(f"v({collector})", f"v({emitter})", device))
    lines += [
        "end",
        "print tail_vce_min_v",
        "echo least tail VCE in $tail_at",
        "",
        "* ladder sinks",
        sinks,
        *indented(highest("v(lt16)", "v(xcore.esink{$i})", "xcore.qsink{$i}")),
        "end",
        "",
        "* folder pairs",
    ]
    sides = {"outn": ("n", "p"), "outp": ("p", "n")}
    groups = [(output, [index for index, drive in pairs.items() if drive == output]) for output in ("outn", "outp")]
    outn, outp = (" and ".join(map(str, indices)) for _, indices in groups)
    lines += [
        f"* Pairs {outn} take OUTN on their a side and pairs {outp} take OUTP.",
        "echo checking the folder pairs and dummies",
        "let folder_pair_vce_min_v = 10",
        f"foreach f {listed(folders())}",
    ]
    for output, indices in groups:
        a_side, b_side = sides[output]
        a_pair = (f"v(f{{$f}}{a_side})", "v(xf{$f}.e{$i}a)", "xf{$f}.q{$i}a")
        b_pair = (f"v(f{{$f}}{b_side})", "v(xf{$f}.e{$i}b)", "xf{$f}.q{$i}b")
        lines.append(f"  foreach i {listed(indices)}")
        for collector, emitter, device in (a_pair, b_pair):
            lines += indented(least(collector, emitter, "folder_pair", device), 2)
        for collector, emitter, device in (a_pair, b_pair):
            lines += indented(highest(collector, emitter, device), 2)
        lines.append("  end")
    lines += [
        *indented(least("v(f{$f}p)", "v(xf{$f}.ed)", "folder_pair", "xf{$f}.qd1")),
        *indented(highest("v(f{$f}p)", "v(xf{$f}.ed)", "xf{$f}.qd1")),
        *indented(highest("v(f{$f}n)", "v(xf{$f}.ed)", "xf{$f}.qd2")),
        "end",
        "print folder_pair_vce_min_v",
        "echo least folder pair VCE in $folder_pair_at",
        "",
        "* folder tails, the dummy's included",
        "echo checking the folder tails",
        "let folder_tail_vce_min_v = 10",
        f"foreach f {listed(folders())}",
        f"  foreach i {listed(pairs)}",
        *indented(least("v(xf{$f}.t{$i})", "v(xf{$f}.et{$i})", "folder_tail", "xf{$f}.qt{$i}"), 2),
        *indented(highest("v(xf{$f}.t{$i})", "v(xf{$f}.et{$i})", "xf{$f}.qt{$i}"), 2),
        "  end",
        *indented(least("v(xf{$f}.ed)", "v(xf{$f}.etd)", "folder_tail", "xf{$f}.qtd")),
        *indented(highest("v(xf{$f}.ed)", "v(xf{$f}.etd)", "xf{$f}.qtd")),
        "end",
        "print folder_tail_vce_min_v",
        "echo least folder tail VCE in $folder_tail_at",
        "",
        "print vce_max_v",
        "echo highest VCE in $vce_max_at",
        ".endc",
        "",
        ".end",
    ]
    return lines


# the stage whose crossing cascode_floor reads, next to the middle of the range
FLOOR_STAGE = 8


def cascode_floor():
    """The gain stages' cascodes on a base line of their own, lifted above VCAS so that their
    VCE falls while the input pairs' rises, and stage FLOOR_STAGE's gain at its crossing."""
    lines = front_end([".option klu"], "0")
    core = next(index for index, line in enumerate(lines) if line.startswith("xcore "))
    words = lines[core].split()
    words[words.index("vcas")] = "vcasc"
    lines[core:core + 1] = [
        "* the input core's cascode bases, VLIFT above VCAS; the folders keep VCAS",
        "vlift vcasc vcas 0",
        " ".join(words),
    ]
    k = FLOOR_STAGE
    return lines + [
        *SLAVE_START_NOTE,
        *slave_holds(".nodeset", both_sides=True, names=fine_comparators(), scope=""),
        "",
        ".control",
        f"save v(g{k}p) v(g{k}n) v(xcore.sp{k}) v(xcore.sn{k}) v(diff)",
        "",
        f"* find stage {k}'s crossing",
        "dc vd -0.05 0.05 0.001",
        f"let out = v(g{k}p) - v(g{k}n)",
        "meas dc crossing_v find v(diff) when out=0",
        "let low = crossing_v - 0.002",
        "let high = crossing_v + 0.002",
        "",
        "* lift the cascode bases at three inputs around the crossing",
        "echo sweeping the cascode bases from 0.1 V under VCAS to 0.8 V over it",
        "dc vlift -0.1 0.8 0.01 vd $&low $&high 0.002",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata floor.dat v(g{k}p) v(g{k}n) v(xcore.sp{k}) v(xcore.sn{k}) v(diff)",
        ".endc",
        "",
        ".end",
    ]


def stage8_headroom(converter=SLIF8):
    """SLIF8's input stages, cascodes, tails, sinks, folders and combiners over the range and 10 %
    beyond it, with the folders' base-collector bias."""
    inputs = [("sn", "ea1", "qa1_"), ("sp", "ea2", "qa2_"), ("sp", "eb1", "qb1_"), ("sn", "eb2", "qb2_")]
    cascodes = [("g{$k}p", "xcore.sp{$k}", "xcore.qcp{$k}"), ("g{$k}n", "xcore.sn{$k}", "xcore.qcn{$k}")]
    tails = [("xcore.ta{$k}", "xcore.eta{$k}", "xcore.qta{$k}"), ("xcore.tb{$k}", "xcore.etb{$k}", "xcore.qtb{$k}")]
    stages = f"foreach k {listed(range(CORE8.stages))}"
    sinks = f"foreach i {listed(range(CORE8.sink_units))}"
    folding = {name: top_level(converter)[name].split() for name in front_blocks(converter)
               if re.fullmatch(r"x[tc]\d+", name)}
    bottom = f"lt{converter.taps}"
    lines = [
        *front_end([
            "* A 1 Gohm shunt on every node. With 10 Gohm the 5 mV sweep fell back on gmin stepping at",
            "* 28 points at tt, each about an operating point's cost, and took 23 CPU minutes; with",
            "* 1 Gohm it falls back at 3 there, at 2 at slow as before, and every figure moves by",
            "* 0.42 mV or less. It draws at most 3 nA a node (doc/notes/stage8-headroom-operating-point.md).",
            ".option klu rshunt=1e9",
        ], "0", converter=converter),
        *SLAVE_START_NOTE,
        *slave_holds(".nodeset", both_sides=True, names=fine_comparators(converter), scope="", converter=converter),
        "* At 2.3 V and 85 C the operating point failed from the default first guess, and it starts",
        "* from the ladder taps' and the clock buffer's levels, as frontend8_dc does.",
        tap_levels(scope="", converter=converter),
        clock_held_levels(scope="", converter=converter),
        "",
        ".control",
        "",
        "* save the terminals of every stage, folder and combiner device",
        stages,
        "  save v(xcore.sp{$k}) v(xcore.sn{$k}) v(g{$k}p) v(g{$k}n)",
        "  save v(xcore.ea1_{$k}) v(xcore.ea2_{$k}) v(xcore.eb1_{$k}) v(xcore.eb2_{$k})",
        "  save v(xcore.ta{$k}) v(xcore.tb{$k}) v(xcore.eta{$k}) v(xcore.etb{$k})",
        "end",
        f"save v({bottom})",
        sinks,
        "  save v(xcore.esink{$i})",
        "end",
    ]
    for name, words in folding.items():
        nets = " ".join(f"v({net})" for net in words[1:9])
        inside = " ".join(f"v({name}.{node})" for i in range(3) for node in (f"e{i}a", f"e{i}b", f"t{i}", f"et{i}"))
        lines += [f"save {nets}", f"save {inside}"]
    lines += [
        "",
        "* sweep the full range and 10 % beyond it",
        "* With 10 mV steps at fast, Newton failed at every point and fell back on gmin stepping.",
        "echo sweeping the input from -0.44 V to +0.44 V",
        "dc vd -0.44 0.44 0.005",
        "let vce_max_v = 0",
        "set vce_max_at = none",
        "",
        "* input transistors, collectors at sp and sn",
        "echo checking the input transistors",
        "let input_vce_min_v = 10",
        stages,
    ]
    for collector, emitter, device in inputs:
        lines += indented(least(f"v(xcore.{collector}{{$k}})", f"v(xcore.{emitter}_{{$k}})", "input", f"xcore.{device}{{$k}}"))
        lines += indented(highest(f"v(xcore.{collector}{{$k}})", f"v(xcore.{emitter}_{{$k}})", f"xcore.{device}{{$k}}"))
    lines += ["end", "print input_vce_min_v", "echo least input VCE in $input_at", "",
              "* cascodes", "echo checking the cascodes", "let cascode_vce_min_v = 10", stages]
    for collector, emitter, device in cascodes:
        lines += indented(least(f"v({collector})", f"v({emitter})", "cascode", device))
        lines += indented(highest(f"v({collector})", f"v({emitter})", device))
    lines += ["end", "print cascode_vce_min_v", "echo least cascode VCE in $cascode_at", "",
              "* gain-stage tails", "echo checking the gain-stage tails", "let tail_vce_min_v = 10", stages]
    for collector, emitter, device in tails:
        lines += indented(least(f"v({collector})", f"v({emitter})", "tail", device))
        lines += indented(highest(f"v({collector})", f"v({emitter})", device))
    lines += ["end", "print tail_vce_min_v", "echo least tail VCE in $tail_at", "",
              "* ladder sinks", "echo checking the ladder sinks", "let sink_vce_min_v = 10", sinks,
              *indented(least(f"v({bottom})", "v(xcore.esink{$i})", "sink", "xcore.qsink{$i}")),
              *indented(highest(f"v({bottom})", "v(xcore.esink{$i})", "xcore.qsink{$i}")),
              "end", "print sink_vce_min_v", "echo least sink VCE in $sink_at", ""]

    # pairs 0 and 2 drive OUTN from their a side and pair 1 OUTP, in folder3 and combiner3
    lines += ["* folder and combiner pairs and tails, and the folders' base-collector bias",
              "echo checking the folders and combiners",
              "let folding_pair_vce_min_v = 10", "let folding_tail_vce_min_v = 10", "let folder_vbc_max_v = -10"]
    for name, words in folding.items():
        bases = words[1:7]
        outp, outn = words[7], words[8]
        for i in range(3):
            a_out, b_out = (outn, outp) if i != 1 else (outp, outn)
            for side, collector, base in (("a", a_out, bases[2 * i]), ("b", b_out, bases[2 * i + 1])):
                device = f"{name}.q{i}{side}"
                lines += least(f"v({collector})", f"v({name}.e{i}{side})", "folding_pair", device)
                lines += highest(f"v({collector})", f"v({name}.e{i}{side})", device)
                if name.startswith("xt"):
                    lines += [f"let vbc = vecmax(v({base}) - v({collector}))",
                              "if vbc > folder_vbc_max_v", "  let folder_vbc_max_v = vbc",
                              f'  set folder_vbc_at = "{device}"', "end"]
            lines += least(f"v({name}.t{i})", f"v({name}.et{i})", "folding_tail", f"{name}.qt{i}")
            lines += highest(f"v({name}.t{i})", f"v({name}.et{i})", f"{name}.qt{i}")
    lines += [
        "print folding_pair_vce_min_v folding_tail_vce_min_v folder_vbc_max_v",
        "echo least folder or combiner pair VCE in $folding_pair_at",
        "echo least folder or combiner tail VCE in $folding_tail_at",
        "echo largest folder base-collector forward bias in $folder_vbc_at",
        "",
        "print vce_max_v",
        "echo highest VCE in $vce_max_at",
        ".endc",
        "",
        ".end",
    ]
    return lines


def frontend_ac(blocks=SLIF_BLOCKS):
    """The fine path's bandwidth and delay at one fine crossing and the coarse path's at one
    threshold, from one ac analysis where the two coincide."""
    converter = blocks.converter
    _, taps = ring_nets(converter)
    plus = taps[blocks.fine_signal]
    minus = taps[blocks.fine_signal + len(taps) // 2]
    coarse_plus, coarse_minus = blocks.coarse_nets
    fine_at = millivolts(blocks.fine_crossing)
    coarse_at = millivolts(blocks.coarse_crossing)
    together = blocks.fine_crossing == blocks.coarse_crossing
    lines = front_end([*blocks.option_notes, ".option klu rshunt=1e10"], f"dc {blocks.fine_crossing} ac 1", coarse=True,
                      converter=converter)
    if blocks.starting_states:
        lines += [
            *SLAVE_START_NOTE,
            *slave_holds(".nodeset", both_sides=True, scope="", converter=converter),
            "",
            "* start the ladder taps at their nominal levels",
            "* At fast the coarse path's operating point at -100 mV failed through every fallback",
            "* ('Transient op failed, timestep too small') until the taps were given their levels,",
            "* 25 mV a segment below REFT, as the starting guess.",
            tap_levels("", converter),
            "",
            "* start the clock buffer at its levels for the held clock",
            "* At fast the fine path's operating point failed every fallback with the cascoded receiver,",
            "* and converged once the clock buffer had these starting levels, as frontend_dc has.",
            clock_held_levels("", converter),
            "",
        ]
    else:
        lines += [
            "* leave every node without a starting level",
            "* With the shunt the operating point converges by gmin stepping at every corner. Starting",
            "* levels for the slave latches, the ladder taps and the clock buffer, which SLIF's",
            "* frontend_ac needs, left every figure the same and took up to three times the CPU time.",
            "* With CLKP low a slave's input pair has no tail current, so its state does not reach",
            "* the ring.",
            "",
        ]
    lines += [
        ".control",
        f"save v({plus}) v({minus}) v({coarse_plus}) v({coarse_minus})",
        "",
    ]
    if together:
        lines += [
            f"* run both paths at {blocks.coarse_output}'s {coarse_at} threshold",
            *blocks.fine_route,
            f"echo running the fine path and the coarse path to {blocks.coarse_output} at {coarse_at}",
        ]
    else:
        lines += [
            f"* run the fine path at the {fine_at} crossing",
            *blocks.fine_route,
            f"echo running the fine path at {fine_at}",
        ]
    lines += [
        "ac dec 40 10e6 20e9",
        f"let fine = v({plus}) - v({minus})",
        "let gain = mag(fine)",
        "let phase = cph(fine)",
        "",
        "* find the -3 dB point against the 10 MHz gain",
        "let gain_3db = gain[0] / sqrt(2)",
        "meas ac bw_hz when gain=$&gain_3db fall=1",
        "let bw_ghz = bw_hz / 1e9",
        "print bw_ghz",
        "",
        "* take the group delay at 100 MHz, point 40 of the sweep, from its neighbours",
        "let f = real(frequency)",
        "let delay_ps = -1e12 * (phase[41] - phase[39]) / (2 * pi * (f[41] - f[39]))",
        "print delay_ps",
        "set fine_delay_ps = $&delay_ps",
        "",
    ]
    if together:
        lines += [f"* read the coarse path to {blocks.coarse_output} from the same run"]
    else:
        lines += [
            f"* run the coarse path at its {coarse_at} threshold",
            f"echo running the coarse path to {blocks.coarse_output} at {coarse_at}",
            f"alter vd dc = {blocks.coarse_crossing}",
            "ac dec 40 10e6 20e9",
        ]
    lines += [
        f"let coarse = v({coarse_plus}) - v({coarse_minus})",
        "let coarse_gain = mag(coarse)",
        "let coarse_phase = cph(coarse)",
        "let coarse_gain_3db = coarse_gain[0] / sqrt(2)",
        "meas ac coarse_bw_hz when coarse_gain=$&coarse_gain_3db fall=1",
        "let coarse_bw_ghz = coarse_bw_hz / 1e9",
        "print coarse_bw_ghz",
        *([] if together else ["let f = real(frequency)"]),
        "let coarse_delay_ps = -1e12 * (coarse_phase[41] - coarse_phase[39]) / (2 * pi * (f[41] - f[39]))",
        "print coarse_delay_ps",
        "",
        "* compare the two delays",
        "* The difference is printed as a magnitude, since either path may lead.",
        "let coarse_delay_diff_ps = abs(coarse_delay_ps - $fine_delay_ps)",
        "print coarse_delay_diff_ps",
        ".endc",
        "",
        ".end",
    ]
    return lines


def npn_nodes(instances):
    """The collector and emitter of every npn below the instance lines, without repeats."""
    return [pair for pair, _ in npn_devices(instances)]


def npn_devices(instances):
    """As npn_nodes, each pair with the first npn found on it."""
    found = []
    for line in instances:
        name, *nets, cell = line.split()
        known = [pair for pair, _ in found]
        found += [(pair, device) for pair, device in unique_devices(cell, name, nets) if pair not in known]
    return found


def ladder_dynamic(converter=SLIF8):
    """The ladder taps' largest excursion from their operating point under a full-scale 97 MHz
    input, measured as SLIF's hand-written ladder_dynamic measures it."""
    instances = top_instances(["xbias", "xcore", *[name for name in front_blocks(converter) if name.startswith("xt")],
                               "xcoarse"], converter)
    found = npn_devices(instances)
    pairs = [pair for pair, _ in found]
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    taps = listed(range(1, converter.taps + 1))
    lines = [
        "* set the solver",
        ".option klu method=gear noinit",
        "",
        *supplies(converter=converter),
        "* drive a full-scale 97 MHz sine through 50 ohm a side",
        "vinp inp_s 0 sin({vcm} 0.2 97e6)",
        "vinn inn_s 0 sin({vcm} -0.2 97e6)",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        "* build the input core with its folders and the coarse quads as load",
        *instances,
        "",
        ".control",
        "",
        "* save the taps and the terminals of every npn",
        "save v(reft) v(vinp) v(vinn)",
        f"foreach j {taps}",
        "  save v(lt{$j})",
        "end",
    ]
    for start in range(0, len(nodes), 8):
        lines.append("save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    lines += [
        "",
        "* run one period to settle and two to measure",
        "echo running three input periods",
        "let period = 1 / 97e6",
        "let t_settled = period",
        "let t_end = 3 * period",
        "tran 10p $&t_end 0 20p",
        "",
        "* take each tap's deviation from its operating point",
        "echo checking the ladder taps",
        "let settled = time ge t_settled",
        "let tap_error = 0",
        "set tap_error_at = none",
        f"foreach j {taps}",
        "  let deviation = vecmax(abs(v(lt{$j}) - v(lt{$j})[0]) * settled)",
        "  if deviation > tap_error",
        "    let tap_error = deviation",
        '    set tap_error_at = "lt{$j}"',
        "  end",
        "  let tap_error_mv_{$j} = deviation * 1e3",
        "  print tap_error_mv_{$j}",
        "end",
        "let tap_error_mv = tap_error * 1e3",
        "print tap_error_mv",
        "echo largest tap error on $tap_error_at",
        "",
        "* check the collector-emitter voltage of every npn",
        "echo checking every npn for its highest VCE",
        *vce_lines(pairs, highest="vecmax"),
        *vce_device_lines(converter, [device for _, device in found]),
    ]
    return lines + [".endc", "", ".end"]


DECKS = [
    ("ring_delay.spice", "Interpolation ring: tap source resistance and delay spread", ring_delay),
    ("folder_knee.spice", "Folder knee at the +25 mV crossing", folder_knee),
    ("stage_headroom.spice", "Gain-stage and folder headroom", stage_headroom),
    ("cascode_floor.spice", "Gain-stage cascode floor", cascode_floor),
    ("frontend_ac.spice", "Front-end bandwidth and delay", frontend_ac),
    ("ring8_delay.spice", "SLIF8 interpolation ring: delay spread into the comparators", lambda: ring_delay(SLIF8_BLOCKS)),
    ("frontend8_ac.spice", "SLIF8 front end: bandwidth and coarse-to-fine delay", lambda: frontend_ac(SLIF8_BLOCKS)),
    ("ladder8_dynamic.spice", "SLIF8 ladder taps under a full-scale 97 MHz input", ladder_dynamic),
    ("stage8_headroom.spice", "SLIF8 gain-stage, folder and combiner headroom", stage8_headroom),
]
GENERATOR = "tools/gen_block_benches.py"


if __name__ == "__main__":
    for name, title, bench in DECKS:
        write(name, title, bench(), GENERATOR)
