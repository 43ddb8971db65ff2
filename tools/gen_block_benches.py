#!/usr/bin/env python3
"""Write the ring and front-end block benches."""
import re

from gen_converter_benches import FINE, clock_held_levels, comparator_inputs, slave_holds, supplies, tap_levels, top_copy, write
from gen_input_core import SINK_UNITS, STAGES
from npn_pairs import read_cells


def top_level():
    """Every instance line of the top level by instance name, with its nets in lower case and
    VSS as ground, so that a bench can build part of the converter in place."""
    lines = {}
    for line in top_copy("slif")[1:-1]:
        words = line.lower().split()
        if words and not words[0].startswith("*"):
            lines[words[0]] = " ".join("0" if word == "vss" else word for word in words)
    return lines


def top_instances(names):
    lines = top_level()
    return [lines[name] for name in names]


def cell_instances(cell):
    return [name for name, line in top_level().items() if line.split()[-1] == cell]


def ring_nets():
    """The ring's driver nets and its taps, as the top level wires them."""
    nets = top_level()["xring"].split()[1:-2]
    taps = [net for net in nets if re.fullmatch(r"t\d+", net)]
    return [net for net in nets if net not in taps], taps


def fine_comparators():
    """The comparators on the ring taps, in the top level's order."""
    _, taps = ring_nets()
    return [name for name, plus, _ in comparator_inputs() if plus.lower() in taps]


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


def held_clock():
    return [
        "* hold the clock with CLKP low, so every master latch tracks and loads the ring",
        "* The held levels stand for the clock pins parked low, as frontend_dc holds them.",
        "vclkp clkp_s 0 1.45",
        "vclkn clkn_s 0 1.75",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        *top_instances(["xclock"]),
        "",
        "* load the fine signals with their comparators, as in the converter",
        *top_instances(fine_comparators()),
    ]


def front_end(option, difference, coarse=False):
    """Supplies, input and the front end with its ring, held clock and fine comparators, and
    with the coarse channel and its comparators if coarse is set."""
    blocks = ["xbias", "xcore", *cell_instances("folder"), *(["xcoarse"] if coarse else []), "xring"]
    coarse_comparators = [name for name in cell_instances("comparator") if name not in fine_comparators()]
    return [
        "* set the solver",
        *option,
        "",
        *supplies(),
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
        *top_instances(blocks),
        "",
        *held_clock(),
        *(["", "* load the coarse and overrange outputs with their comparators",
           *top_instances(coarse_comparators)] if coarse else []),
        "",
    ]


def ring_delay():
    drivers, taps = ring_nets()

    # The folder nets come first in ngspice's node order. With the supplies ahead of them the
    # delay spread moved in its tenth digit.
    lines = [
        "* folder loads and output currents",
        "* Each source and resistor stands for one folder output. The resistor is the folder's 1.6k",
        "* load, and the source its collector current, 2.5 x 125 uA at rest and 125 uA of",
        f"* folding signal at 4 x 97 MHz, phased {360 // len(drivers)} degrees a driver.",
        ".param ffold = 388e6",
    ]
    for index, net in enumerate(drivers):
        lines += [f"xload{index} avdd {net} 0 rppd w=1u l=5.88u",
                  f"ifold{index} {net} 0 dc 312.5u ac 125u {-360 * index // len(drivers)}"]
    lines += [
        "",
        *supplies(reference=False),
        "* feed the comparators' bias",
        *top_instances(["xbias"]),
        "",
        "* ring under test",
        *top_instances(["xring"]),
        "",
        *held_clock(),
        "",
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
        "  alter ifold$m acmag = 125u",
        "end",
        "",
        "* delay of every fine signal against its static phase",
        "ac lin 388 1e6 388e6",
        f"let delays = vector({len(FINE)})",
        f"foreach n {listed(range(len(FINE)))}",
        f"  let k = $n + {len(taps) // 2}",
        "  let phase = cph(v(t$n) - v(t$&k))",
        "  let delays[$n] = -(phase[387] - phase[0]) / (2 * pi * 388e6) * 1e12",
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
        "* start every slave latch in one state",
        "* With the clock held each slave latch holds and also has a metastable DC solution.",
        "* The nodesets hold only if the first Newton solve converges, and after gmin stepping",
        "* the slaves can end metastable. That does not reach the ring, because with CLKP low",
        "* the slave's input pair has no tail current.",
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


def frontend_ac():
    option = [
        "* With the cascoded clock receiver the coarse path's operating point at -100 mV failed at",
        "* fast through every fallback. A 10 Gohm shunt on every node, as frontend_dc has, lets it",
        "* converge by gmin stepping, and draws at most 0.3 nA a node.",
        ".option klu rshunt=1e10",
    ]
    return [
        *front_end(option, "dc -0.025 ac 1", coarse=True),
        "* start every slave latch in one state",
        "* With the clock held each slave latch holds and also has a metastable DC solution.",
        "* The nodesets hold only if the first Newton solve converges, and after gmin stepping",
        "* the slaves can end metastable. That does not reach the ring, because with CLKP low",
        "* the slave's input pair has no tail current.",
        *slave_holds(".nodeset", both_sides=True, scope=""),
        "",
        "* start the ladder taps at their nominal levels",
        "* At fast the coarse path's operating point at -100 mV failed through every fallback",
        "* ('Transient op failed, timestep too small') until the taps were given their levels,",
        "* 25 mV a segment below REFT, as the starting guess.",
        tap_levels(""),
        "",
        "* start the clock buffer at its levels for the held clock",
        "* At fast the fine path's operating point failed every fallback with the cascoded receiver,",
        "* and converged once the clock buffer had these starting levels, as frontend_dc has.",
        clock_held_levels(""),
        "",
        ".control",
        "save v(t12) v(t28) v(c24p) v(c24n)",
        "",
        "* run the fine path at the -25 mV crossing",
        "* G7 makes this crossing through folder FD, which drives ring taps 12 and 28",
        "* directly, so fine signal 12 carries it.",
        "echo running the fine path at -25 mV",
        "ac dec 40 10e6 20e9",
        "let fine = v(t12) - v(t28)",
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
        "* run the coarse path at its -100 mV threshold",
        "echo running the coarse path to C24 at -100 mV",
        "alter vd dc = -0.1",
        "ac dec 40 10e6 20e9",
        "let coarse = v(c24p) - v(c24n)",
        "let coarse_gain = mag(coarse)",
        "let coarse_phase = cph(coarse)",
        "let coarse_gain_3db = coarse_gain[0] / sqrt(2)",
        "meas ac coarse_bw_hz when coarse_gain=$&coarse_gain_3db fall=1",
        "let coarse_bw_ghz = coarse_bw_hz / 1e9",
        "print coarse_bw_ghz",
        "let f = real(frequency)",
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


DECKS = [
    ("ring_delay.spice", "Interpolation ring: tap source resistance and delay spread", ring_delay),
    ("folder_knee.spice", "Folder knee at the +25 mV crossing", folder_knee),
    ("stage_headroom.spice", "Gain-stage and folder headroom", stage_headroom),
    ("frontend_ac.spice", "Front-end bandwidth and delay", frontend_ac),
]
GENERATOR = "tools/gen_block_benches.py"


if __name__ == "__main__":
    for name, title, bench in DECKS:
        write(name, title, bench(), GENERATOR)
