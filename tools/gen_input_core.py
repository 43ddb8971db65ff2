#!/usr/bin/env python3
"""Write the input cores of SLIF (spice/input_core.spice) and SLIF8 (spice/input_core8.spice),
the reference ladder and its quad gain stages, with their unit-by-unit copies, SLIF8's merged
schematic, each ladder's mismatch bench and SLIF8's DC bench."""
from dataclasses import dataclass
from pathlib import Path

from merge_units import merge


@dataclass(frozen=True)
class Core:
    name: str
    title: str
    heating: tuple
    stages: int
    segments: int
    units: int
    sink_units: int
    segment: str
    ladder_notes: tuple
    decoupling_base: float
    decoupling_slope: float
    decoupling_notes: tuple
    sink_notes: tuple
    degeneration: str
    degeneration_note: str
    tail: str
    tail_note: str
    cascode_nx: int
    cascode_note: str
    load: str
    load_note: str
    common_mode: str
    common_mode_note: str
    spacing_mv: float
    decoupling_pf: tuple = ()
    # a resistor from each collector node to VSS that keeps its cascode on, or none
    keep_alive: str = ""
    keep_alive_notes: tuple = ()
    # parallel strips a ladder segment, each with the segment's parameters
    segment_strips: int = 1
    # the ladder sinks' emitters a unit and their emitter resistors
    sink_nx: int = 1
    sink_resistor: str = "w=2u l=26.74u"


SLIF = Core(
    name="input_core",
    title="* Input core: reference ladder and 16 quad gain stages",
    heating=("* Self-heating is on, as in the drawn cell's extracted netlist: an input unit",
             "* heats by about 15 mK, a tail or cascode by under 1 K. Wiring comes from the",
             "* extraction of layout/input_core.py, so this netlist carries none."),
    stages=16,
    segments=16,
    units=48,
    sink_units=20,
    segment="w=28u l=5.1u",
    segment_strips=4,
    ladder_notes=("* reference ladder, 16 segments of 12.5 ohm at 2 mA",
                  "* Each segment is four parallel strips, 112 um of width in all, so that its two",
                  "* contacts (35 ohm um each) carry 5 % of its resistance. The contacts' -950 ppm/K,",
                  "* against the body's +170 ppm/K and the sinks' all-body resistors, and their value",
                  "* without a process corner, moved the span by -6.1 to +6.4 % over the corners and",
                  "* the temperature ends with 0.69 um segments, 28 % in contacts",
                  "* (doc/notes/span-temperature.md)."),
    decoupling_base=0.5e-12,
    decoupling_slope=1.5e-12,
    decoupling_notes=("* tap decoupling, placed where the taps move most",
                      "* A tap-side unit's base-emitter capacitance rectifies the input onto its tap, so",
                      "* the taps move at twice the input frequency, most at LT6 and LT7 and again near",
                      "* the sink end. LT6's 36 pF is five parallel squares, because the kit allows at",
                      "* most 5,625 um2 a MIM device. LT9 to LT13 have 1.0 pF each, because with the",
                      "* keep-alive resistors their error rose to 0.151 LSB at fast with 0.3 and 0.4 pF",
                      "* (doc/notes/vce-hard-overloads.md). 1.5 fF/um2, 63.5 pF in all."),
    sink_notes=("* ladder sink, 20 units of 100 uA on VBH",
                "* The kit draws one Vbe offset an npn instance whatever its Nx, so the span's",
                "* sigma falls with the count of separate units. Nx=2 at 100 uA runs at twice the",
                "* VBH reference units' density where Nx=1 ran at four times, so the sinks' current",
                "* loses VT ln 2 with temperature in place of VT ln 4, which the edge transitions'",
                "* own law (the gain stages' gain) offsets (doc/notes/span-temperature.md). 3.70k",
                "* carries the line's 0.37 V on 57 um2, its length trimmed for 2.0 mA at tt."),
    sink_nx=2,
    sink_resistor="w=2u l=28.25u",
    degeneration="w=4u l=1.27u",
    degeneration_note="* degeneration, 100 ohm a transistor (11.5 mV at 115 uA), 5 um2 for 0.04 mV of offset",
    tail="w=1u l=3.73u",
    tail_note="* tails, 115 uA each on VBL",
    cascode_nx=10,
    cascode_note="* cascodes, Nx=10 to keep their Vbe within 60 mV of the input units'",
    load="w=3u l=19.7u",
    load_note="* loads: 1.74k gives a 0.4 V saturated swing, 59 um2 adds 0.14 mV of offset",
    common_mode="w=4u l=13.1u",
    common_mode_note="* common-mode drop, 0.20 V at 230 uA, shares the headroom of the cascodes and folder pairs",
    spacing_mv=50.0,
    decoupling_pf=((0.3, 1), (0.3, 1), (0.3, 1), (0.3, 1), (0.3, 1), (36.0, 5), (2.4, 1), (4.0, 1),
                   (1.0, 1), (1.0, 1), (1.0, 1), (1.0, 1), (1.0, 1), (3.5, 1), (6.9, 1), (4.2, 1)),
    keep_alive="w=0.5u l=36u",
    keep_alive_notes=(
        "* keep-alive, 108k of rhigh from each collector node to VSS, about 14 uA at 2.7 V",
        "* Below and above the stage's crossing both units on a collector node are off. Without a",
        "* path the node floated up toward VCAS, an off unit's VCE rose with it, and at the next",
        "* crossing the input first discharged it, so the load current dipped and the outputs'",
        "* common mode rose, which took the folder tails over 1.5 V under hard overloads",
        "* (doc/notes/vce-hard-overloads.md). The resistor keeps the cascode on and the node a Vbe",
        "* under VCAS. Both sides carry the same current, so the outputs move down together, by",
        "* 25 mV in the load and 25 mV in the common-mode drop, which the folder tails need; the",
        "* cascodes keep 0.23 V at 2.3 V and 85 C at the end of the range, where the stage is off.",
    ),
)

# Each rppd below is sized from the kit's 260 ohm a square and 35 ohm um at each end.
SLIF8 = Core(
    name="input_core8",
    title="* Input core of SLIF8: reference ladder and 36 quad gain stages",
    heating=("* Self-heating is on, as in SLIF's input core. No layout is drawn yet, so this",
             "* netlist carries no wiring."),
    stages=36,
    segments=35,
    units=64,
    sink_units=30,
    segment="w=60u l=0.69u",
    ladder_notes=("* reference ladder, 35 segments of 4.16 ohm at 3 mA",
                  "* 60 um segments at 3 mA keep 12.5 mV a segment with a third less resistance",
                  "* between the middle taps and REFT, which takes their charge."),
    decoupling_base=0.0,
    decoupling_slope=0.0,
    decoupling_notes=("* tap decoupling, 430 pF in all, most of it on LT7 to LT18 and at the sink",
                      "* The middle taps take the tap-side units' charge while the input's slope is",
                      "* steepest, and the sink end has no path to REFT. Each capacitor is sized against",
                      "* the charge that ladder8_dynamic drew from its tap at every corner. The kit allows",
                      "* at most 5,625 um2 a MIM device, so the larger ones are parallel squares."),
    sink_notes=("* ladder sink, 30 of SLIF's units of 100 uA on VBH",
                "* More units, not more current a unit, keep the reference's current density."),
    degeneration="w=8u l=0.89u",
    degeneration_note="* degeneration, 37.5 ohm a transistor (5.75 mV at 153 uA), half of SLIF's drop for more gain",
    tail="w=1u l=2.38u",
    tail_note="* tails, 153 uA each on VBL, SLIF's current a unit",
    cascode_nx=10,
    cascode_note="* cascodes, Nx=10, the kit's largest",
    load="w=3.5u l=17.28u",
    load_note="* loads: 1.30k keeps SLIF's 0.4 V saturated swing at 307 uA, on SLIF's 60 um2",
    common_mode="w=4u l=12.27u",
    common_mode_note="* common-mode drop, 0.25 V at 307 uA, keeps the folder pairs out of saturation",
    spacing_mv=25.0,
    decoupling_pf=((0.3, 1), (0.3, 1), (0.3, 1), (0.3, 1), (0.3, 1), (1.8, 1), (8.2, 1), (17.8, 3),
                   (26.6, 4), (29.6, 4), (24.0, 3), (14.6, 2), (10.7, 2), (14.5, 2), (31.2, 4), (41.2, 5),
                   (43.3, 6), (27.5, 4), (9.1, 2), (3.7, 1), (2.4, 1), (2.0, 1), (1.6, 1), (2.4, 1),
                   (2.9, 1), (3.5, 1), (4.5, 1), (6.6, 1), (8.8, 2), (8.2, 1), (5.8, 1), (8.8, 2), (11.8, 2),
                   (16.0, 2), (39.5, 5)),
)

# SLIF's sizes, which other generators take
UNITS = SLIF.units
STAGES = SLIF.stages
SINK_UNITS = SLIF.sink_units


def tap_name(j):
    return "REFT" if j == 0 else f"LT{j}"


def segments(core=SLIF):
    lines = list(core.ladder_notes)
    for j in range(core.segments):
        if core.segment_strips == 1:
            lines.append(f"xlad{j} {tap_name(j)} LT{j + 1} VSS rppd {core.segment}")
        else:
            lines += [f"xlad{j}_{s} {tap_name(j)} LT{j + 1} VSS rppd {core.segment}" for s in range(core.segment_strips)]
    return lines


def tap_capacitors(core=SLIF):
    """Each tap's capacitance in F and its count of parallel squares, listed or graded."""
    if core.decoupling_pf:
        return [(cap * 1e-12, squares) for cap, squares in core.decoupling_pf]
    return [(core.decoupling_base + core.decoupling_slope * j / core.segments, 1) for j in range(1, core.segments + 1)]


def decoupling(core=SLIF):
    lines = list(core.decoupling_notes)
    for j, (cap, squares) in enumerate(tap_capacitors(core), 1):
        side = (cap / squares / 1.5e-15) ** 0.5
        names = [f"xdec{j}"] if squares == 1 else [f"xdec{j}_{square}" for square in range(squares)]
        lines += [f"{name} LT{j} VSS cap_cmim w={side:.1f}u l={side:.1f}u" for name in names]
    return lines


def sink(core=SLIF):
    lines = list(core.sink_notes)
    for i in range(core.sink_units):
        lines.append(f"xqsink{i} LT{core.segments} VBH esink{i} VSS npn13G2 Nx={core.sink_nx}")
        lines.append(f"xrsink{i} esink{i} VSS VSS rppd {core.sink_resistor}")
    return lines


def ladder(core=SLIF):
    return [*segments(core), "", *decoupling(core), "", *sink(core)]


def unit_array(name, collector, base, emitter, units=UNITS):
    # Separate instances, because copies made with m share one mismatch draw.
    return [f"x{name}_{u} {collector} {base} {emitter} VSS npn13G2 Nx=1" for u in range(units)]


def stage(k, core=SLIF):
    tap_a, tap_b = tap_name(core.stages - 1 - k), tap_name(k)
    zero = (k - (core.stages - 1) / 2) * core.spacing_mv
    lines = [f"* gain stage G{k}: VINP against {tap_a}, VINN against {tap_b}, zero at {zero:+.1f} mV"]
    lines += unit_array(f"qa1_{k}", f"sn{k}", "VINP", f"ea1_{k}", core.units)
    lines += unit_array(f"qa2_{k}", f"sp{k}", tap_a, f"ea2_{k}", core.units)
    lines += unit_array(f"qb1_{k}", f"sp{k}", "VINN", f"eb1_{k}", core.units)
    lines += unit_array(f"qb2_{k}", f"sn{k}", tap_b, f"eb2_{k}", core.units)
    lines += [
        core.degeneration_note,
        f"xrea1_{k} ea1_{k} ta{k} VSS rppd {core.degeneration}",
        f"xrea2_{k} ea2_{k} ta{k} VSS rppd {core.degeneration}",
        f"xreb1_{k} eb1_{k} tb{k} VSS rppd {core.degeneration}",
        f"xreb2_{k} eb2_{k} tb{k} VSS rppd {core.degeneration}",
        core.tail_note,
        f"xqta{k} ta{k} VBL eta{k} VSS npn13G2 Nx=1",
        f"xrta{k} eta{k} VSS VSS rppd {core.tail}",
        f"xqtb{k} tb{k} VBL etb{k} VSS npn13G2 Nx=1",
        f"xrtb{k} etb{k} VSS VSS rppd {core.tail}",
        core.cascode_note,
        f"xqcp{k} G{k}P VCAS sp{k} VSS npn13G2 Nx={core.cascode_nx}",
        f"xqcn{k} G{k}N VCAS sn{k} VSS npn13G2 Nx={core.cascode_nx}",
        core.load_note,
        f"xrlp{k} gt{k} G{k}P VSS rppd {core.load}",
        f"xrln{k} gt{k} G{k}N VSS rppd {core.load}",
        core.common_mode_note,
        f"xrcm{k} AVDD gt{k} VSS rppd {core.common_mode}",
    ]
    if core.keep_alive:
        lines += [*(core.keep_alive_notes if k == 0 else core.keep_alive_notes[:1]),
                  f"xrkp{k} sp{k} VSS VSS rhigh {core.keep_alive}",
                  f"xrkn{k} sn{k} VSS VSS rhigh {core.keep_alive}"]
    return lines


def netlist(name="input_core", core=SLIF):
    outputs = " ".join(f"G{k}P G{k}N" for k in range(core.stages))
    taps = " ".join(f"LT{j}" for j in range(1, core.segments + 1))
    lines = [core.title,
             "* Generated by tools/gen_input_core.py; edit the generator, not this file.", "",
             *core.heating, "",
             f".subckt {name} VINP VINN REFT {taps} {outputs} VBL VBH VCAS AVDD VSS", ""]
    lines += ladder(core)
    for k in range(core.stages):
        lines += [""] + stage(k, core)
    return lines + [f".ends {name}"]


def merged(core):
    """The schematic with its parallel units merged, for benches that draw no mismatch."""
    text, devices, instances = merge("\n".join(netlist(core.name, core)) + "\n")
    lines = text.splitlines()
    lines[2:2] = ["* Parallel units merged by tools/merge_units.py, for benches that draw no mismatch,",
                  "* because copies made with m share one draw. No layout is drawn yet, so this is the",
                  f"* schematic merged: {devices} subcircuit devices as {instances} instances."]
    return lines


def ladder_bench():
    taps = [tap_name(j) for j in range(17)]
    ports = " ".join(taps[1:])
    lines = ["Ladder segment and tap mismatch",
             "* Generated by tools/gen_input_core.py; edit the generator, not this file.", "",
             "* feed the supply and the ladder top",
             "vavdd avdd 0 {vdd}",
             "vreft reft_source 0 1.6375",
             "rreft reft_source reft 2", "",
             "* make IREF as a bandgap voltage over rppd",
             "vbandgap bandgap 0 1.2",
             "xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u",
             "vbandgap_sense bandgap_sense 0 0",
             "fref 0 iref vbandgap_sense 1",
             "xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias", "",
             "* ladder and sink as drawn in the input core",
             "* The bench is DC only, so the tap decoupling is left out.",
             f".subckt reference_ladder REFT {ports} VBH VSS", ""]
    lines += [*segments(), "", *sink()]
    lines += [".ends reference_ladder",
              f"xladder {' '.join(tap.lower() for tap in taps)} vbh 0 reference_ladder", "",
              ".control",
              "op", "",
              "* measure every segment, REFT to LT1 first"]
    for j in range(16):
        lines.append(f"let seg_mv_{j + 1} = 1000 * (v({taps[j].lower()}) - v({taps[j + 1].lower()}))")
    lines.append("print " + " ".join(f"seg_mv_{j + 1}" for j in range(16)))
    lines += ["", "* compare the middle tap with the midpoint of the span",
              "let tap_error_mv = 1000 * (v(lt8) - (v(reft) + (v(lt16) - v(reft)) / 2))",
              "print tap_error_mv",
              ".endc", "", ".end"]
    return lines


def offset_bench(core=SLIF8):
    taps = [tap_name(j) for j in range(core.segments + 1)]
    last = core.stages - 1
    names = [tap.lower() for tap in taps]
    lines = ["SLIF8 ladder segment mismatch at the stage crossings",
             "* Generated by tools/gen_input_core.py; edit the generator, not this file.", "",
             "* feed the supply and the ladder top",
             "vavdd avdd 0 {vdd}",
             "vreft reft_source 0 1.66875",
             "rreft reft_source reft 2", "",
             "* make IREF as a bandgap voltage over rppd",
             "vbandgap bandgap 0 1.2",
             "xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u",
             "vbandgap_sense bandgap_sense 0 0",
             "fref 0 iref vbandgap_sense 1",
             "xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias8", "",
             "* ladder and sink as in input_core8",
             "* The bench is DC only, so the tap decoupling is left out, and as in SLIF's",
             "* ladder_offset the stages' base currents are not drawn from the taps.",
             f".subckt reference_ladder8 REFT {' '.join(taps[1:])} VBH VSS", ""]
    lines += [*segments(core), "", *sink(core)]
    lines += [".ends reference_ladder8",
              f"xladder {' '.join(names)} vbh 0 reference_ladder8", "",
              ".control",
              "op", "",
              "* measure every segment, REFT to LT1 first"]
    for j in range(core.segments):
        lines.append(f"let seg_mv_{j + 1} = 1000 * (v({names[j]}) - v({names[j + 1]}))")
    for start in range(0, core.segments, 9):
        lines.append("print " + " ".join(f"seg_mv_{j + 1}" for j in range(start, min(start + 9, core.segments))))
    lines += ["",
              f"* take each stage's crossing, t({last} - k) - t(k), against the endpoint line",
              f"* Stage {last} - k crosses at the negative of stage k's level, so stages 1 to "
              f"{last // 2} give every error.",
              f"let crossing_0 = v({names[last]}) - v({names[0]})"]
    for k in range(1, core.stages // 2):
        lines += [f"let crossing_{k} = v({names[last - k]}) - v({names[k]})",
                  f"let crossing_error_mv_{k} = 1000 * (crossing_{k} - crossing_0 * (1 - {2 * k}/{last}))"]
    errors = [f"crossing_error_mv_{k}" for k in range(1, core.stages // 2)]
    for start in range(0, len(errors), 6):
        lines.append("print " + " ".join(errors[start:start + 6]))
    lines += [".endc", "", ".end"]
    return lines


def dc_bench(core=SLIF8):
    stages = core.stages
    last = stages - 1
    lsb = core.spacing_mv / 8 / 1000
    middle = stages // 2
    taps = " ".join(f"lt{j}" for j in range(1, core.segments + 1))
    outputs = " ".join(f"g{k}p g{k}n" for k in range(stages))
    outer = last / 2 * core.spacing_mv
    lines = ["Input core of SLIF8, stage crossings at DC",
             "* Generated by tools/gen_input_core.py; edit the generator, not this file.", "",
             "* set the solver",
             ".option klu", "",
             "* feed the supplies and the ladder top",
             "vavdd avdd 0 {vdd}",
             ".param reft=1.66875",
             ".param vcm={reft-0.21875}",
             "vreft reft_source 0 {reft}",
             "rreft reft_source reft 2", "",
             "* make IREF as a bandgap voltage over rppd",
             "vbandgap bandgap 0 1.2",
             "xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u",
             "vbandgap_sense bandgap_sense 0 0",
             "fref 0 iref vbandgap_sense 1", "",
             "* drive the input through 50 ohm a side",
             "vcm cm 0 {vcm}",
             "vd diff 0 0",
             "einp inp_source cm diff 0 0.5",
             "einn inn_source cm diff 0 -0.5",
             "rinp inp_source vinp 50",
             "rinn inn_source vinn 50", "",
             "* bias the core with SLIF's bias cell",
             "* The stage outputs are left unloaded until the folders are drawn.",
             ".include ../spice/bias.spice",
             "xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias",
             f"xcore vinp vinn reft {taps} {outputs} vbl vbh vcas avdd 0 {core.name}", "",
             ".control",
             "save v(diff) " + " ".join(f"v(g{k}p) v(g{k}n)" for k in range(stages)), "",
             f"* sweep past the outer crossings at +/-{outer:.1f} mV in 2 mV steps",
             "echo sweeping the input over +/-470 mV",
             "dc vd -0.47 0.47 0.002", "",
             "* find each stage's zero crossing"]
    lines += [f"meas dc cross{k} when v(g{k}p)=v(g{k}n) cross=1" for k in range(stages)]
    lines.append(f"let crossing = vector({stages})")
    lines += [f"let crossing[{k}] = cross{k}" for k in range(stages)]
    lines += ["",
              f"* compare with the ideal (k - {last / 2}) x {core.spacing_mv:g} mV and with the endpoint line",
              f"let stage = vector({stages})",
              f"let ideal = (stage - {last / 2}) * {core.spacing_mv / 1000:g}",
              "let crossing_error_ideal_mv = 1000 * vecmax(abs(crossing - ideal))",
              f"let line = crossing[0] + stage * (crossing[{last}] - crossing[0]) / {last}",
              f"let crossing_error_lsb = vecmax(abs(crossing - line)) / {lsb:g}",
              f"let span_error_pct = 100 * ((crossing[{last}] - crossing[0]) / {last * core.spacing_mv / 1000:g} - 1)",
              "",
              "* measure the spacing of neighbouring crossings",
              f"let spacing = crossing[1,{last}] - crossing[0,{last - 1}]",
              "let spacing_min_mv = 1000 * vecmin(spacing)",
              "let spacing_max_mv = 1000 * vecmax(spacing)", "",
              f"* read the gain of G{middle} at its crossing",
              f"let slope{middle} = deriv(v(g{middle}p) - v(g{middle}n))",
              f"meas dc stage_gain find slope{middle} at=cross{middle}",
              "print crossing_error_lsb crossing_error_ideal_mv span_error_pct spacing_min_mv spacing_max_mv stage_gain",
              ".endc", "", ".end"]
    return lines


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(lines)} lines)")


def main():
    # One netlist serves LVS and, through the layout key, names the devices that the
    # extracted netlist simulates.
    root = Path(__file__).resolve().parent.parent
    write(root / "spice" / "input_core.spice", netlist())

    # The mismatch samples simulate the same drawing unit by unit under a name of its own,
    # because the other benches take the netlist with its parallel units merged.
    write(root / "build" / "spice" / "input_core_units.spice", netlist("input_core_units"))

    # The ladder's mismatch bench takes the drawn segments and sink from the same lines.
    write(root / "benches" / "ladder_offset.spice", ladder_bench())

    # write SLIF8's core, its unit-by-unit copy, its merged schematic and its DC bench
    write(root / "spice" / "input_core8.spice", netlist(SLIF8.name, SLIF8))
    write(root / "build" / "spice" / "input_core8_units.spice", netlist("input_core8_units", SLIF8))
    write(root / "build" / "spice" / "input_core8_merged.spice", merged(SLIF8))
    write(root / "benches" / "input_core8_dc.spice", dc_bench())
    write(root / "benches" / "ladder8_offset.spice", offset_bench())


if __name__ == "__main__":
    main()
