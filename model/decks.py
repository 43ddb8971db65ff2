"""ngspice decks of the model's block simulations."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from gen_converter_benches import (PORTS, UNIT_CELLS, collector_levels, comparator_inputs, slave_holds,  # noqa: E402
                                   tap_levels)
from unit_cells import SUFFIX  # noqa: E402

FOLDERS = "abcd"
QUADS = ["q24", "q40", "qlo", "qhi"]


def labels():
    """Comparator labels (0..15, 24, 40, w, lo, hi) with their input nets, as frontend_dc names them."""
    return [(name.removeprefix("xcmp"), name, plus, minus) for name, plus, minus in comparator_inputs()]


def header(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'slif.spice'}",
        "",
    ]


def frontend_dc():
    """frontend_dc's own deck, behind the header and the cells that signoff puts before a plain deck.

    The deck's cells are the merged ones of the model's cells. Without mismatch they give the
    unit netlists' codes, and a unit-by-unit core would be one more cell for signoff to prepare
    in every planted fault's copy.
    """
    title, *body = (ROOT / "benches" / "frontend_dc.spice").read_text().splitlines()
    cells = tuple(f" {cell}{SUFFIX}" for cell in UNIT_CELLS)
    units = [line for line in body if line.startswith("x") and line.endswith(cells)]
    if sum(line.startswith("xcore ") for line in units) != 1:
        raise SystemExit("benches/frontend_dc.spice: no single xcore line on input_core_units")
    body = [line.removesuffix(SUFFIX) if line in units else line for line in body]
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *body,
        "",
    ])


def supplies():
    return [
        "* supplies and reference, as in the converter benches",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        ".param reft = 1.6375 vcm = {reft - 0.1875}",
        "vreft reft_s 0 {reft}",
        "rreft reft_s reft 2",
        "vbg bg 0 1.2",
        "xrext bg sense 0 rppd w=2u l=92u",
        "vsense sense 0 0",
        "firef 0 iref vsense 1",
        "",
    ]


def held_clock():
    return [
        "* clock held low, so every master latch tracks and loads the ring as in operation",
        "vclkp clkp_s 0 1.45",
        "vclkn clkn_s 0 1.75",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        "",
    ]


def converter():
    return ["* converter", "xslif " + " ".join(PORTS) + " slif", ""]


def signals():
    """let lines for every block's output, and the names to write."""
    lines = ["let vb = v(vinp) - v(vinn)"]
    names = ["vb"]
    for k in range(16):
        lines.append(f"let g{k} = v(xslif.g{k}p) - v(xslif.g{k}n)")
        names.append(f"g{k}")
    for folder in FOLDERS:
        lines.append(f"let f{folder} = v(xslif.f{folder}p) - v(xslif.f{folder}n)")
        names.append(f"f{folder}")
    for quad in QUADS:
        lines.append(f"let {quad} = v(xslif.xcoarse.{quad}p) - v(xslif.xcoarse.{quad}n)")
        names.append(quad)
    for label, name, plus, minus in labels():
        lines.append(f"let in{label} = v(xslif.{plus}) - v(xslif.{minus})")
        lines.append(f"let m{label} = v(xslif.{name}.mp) - v(xslif.{name}.mn)")
        names += [f"in{label}", f"m{label}"]
    for tap in range(1, 17):
        lines.append(f"let lt{tap} = v(xslif.lt{tap})")
        names.append(f"lt{tap}")
    lines.append("let reft_tap = v(reft)")
    names.append("reft_tap")
    return lines, names


def saves():
    nets = ["vinp", "vinn", "reft"]
    nets += [f"xslif.g{k}{side}" for k in range(16) for side in "pn"]
    nets += [f"xslif.f{folder}{side}" for folder in FOLDERS for side in "pn"]
    nets += [f"xslif.xcoarse.{quad}{side}" for quad in QUADS for side in "pn"]
    for _, name, plus, minus in labels():
        nets += [f"xslif.{plus}", f"xslif.{minus}", f"xslif.{name}.mp", f"xslif.{name}.mn"]
    nets += [f"xslif.lt{tap}" for tap in range(1, 17)]
    return "save " + " ".join(f"v({net})" for net in dict.fromkeys(nets))


def dc_sweep(start=-0.5, stop=0.5, step=0.005):
    """The whole front end at DC with the clock held, as frontend_dc takes it."""
    lets, names = signals()
    return "\n".join([
        *header("SLIF model: front end at DC with the clock held"),
        *supplies(),
        *held_clock(),
        "* differential input through 50 ohm a side",
        "vd vd 0 0",
        "einp inp_s 0 vol='vcm + v(vd) / 2'",
        "einn inn_s 0 vol='vcm - v(vd) / 2'",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        *converter(),
        "* convergence aids of frontend_dc",
        "* With the shunt a thousand times weaker (1e13) this deck at fast moved no master's",
        "* crossing by more than 0.012 mV (doc/notes/coarse-quad-keep-alive.md).",
        ".option klu rshunt=1e10",
        *slave_holds(".nodeset", both_sides=True),
        tap_levels(),
        *collector_levels(),
        "",
        ".control",
        saves(),
        f"echo sweeping the input from {start} to {stop} V",
        f"dc vd {start} {stop} {step}",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dc.dat " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])


def transient(frequency, amplitude, stop, step="10p", max_step="20p"):
    """The same front end with a sine through 50 ohm a side and the clock held."""
    lets, names = signals()
    return "\n".join([
        *header("SLIF model: front end with a sine and the clock held"),
        *supplies(),
        *held_clock(),
        f"* sine of {amplitude} V differential amplitude through 50 ohm a side, from mid-scale",
        f"vinp inp_s 0 sin({{vcm}} {amplitude / 2} {frequency})",
        f"vinn inn_s 0 sin({{vcm}} {-amplitude / 2} {frequency})",
        "rinp inp_s vinp 50",
        "rinn inn_s vinn 50",
        "",
        *converter(),
        "* options and slave states of the converter benches",
        "* With the shunt a thousand times weaker (1e13) this deck at fast moved no zero crossing",
        "* of the stages, folders, coarse quads or masters by more than 0.2 ps",
        "* (doc/notes/coarse-quad-keep-alive.md).",
        ".option klu rshunt=1e10 method=gear",
        *slave_holds(".ic"),
        tap_levels(),
        "",
        ".control",
        saves(),
        f"echo running {stop} of the sine",
        f"tran {step} {stop} 0 {max_step}",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.dat " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])


def timing(cycles=4):
    """Clock buffer and the 21 comparators: clock delay, comparator output delay and DCLK."""
    lines = [
        *header("SLIF model: clock buffer and comparator timing"),
        *supplies(),
        "xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias",
        "",
        "* external clock through 50 ohm a side, as in the converter benches",
        ".param tclk = 5n",
        "vclkp clkp_s 0 pulse(1.45 1.75 {tclk / 2} 50p 50p {tclk / 2 - 50p} {tclk})",
        "vclkn clkn_s 0 pulse(1.75 1.45 {tclk / 2} 50p 50p {tclk / 2 - 50p} {tclk})",
        "rclkp clkp_s clkp 50",
        "rclkn clkn_s clkn 50",
        "xclock clkp clkn ckp ckn dclk avdd dvdd vbh 0 clock_buffer",
        "cdclk dclk 0 50f",
        "",
        "* ring tap input through the taps' 1.4k, changing sign while the master tracks",
        "* Every decision toggles the output, so each edge gives an output delay.",
        ".param vring = {vdd - 0.5}",
        "vinp inp_s 0 pulse({vring + 7.5m} {vring - 7.5m} 3.5n 100p 100p 4.9n 10n)",
        "vinn inn_s 0 pulse({vring - 7.5m} {vring + 7.5m} 3.5n 100p 100p 4.9n 10n)",
        "rinp inp_s inp 1.4k",
        "rinn inn_s inn 1.4k",
        "xdut inp inn ckp ckn out avdd dvdd vbh 0 comparator",
        "cout out 0 10f",
        "",
        "* the other 20 comparators on the clock lines",
        "vload_inp load_inp 0 {vring + 7.5m}",
        "vload_inn load_inn 0 {vring - 7.5m}",
        *[f"xload{n} load_inp load_inn ckp ckn load_out{n} avdd dvdd vbh 0 comparator" for n in range(1, 21)],
        "",
        ".option klu method=gear reltol=1e-4",
        "",
        ".control",
        "save clkp clkn ckp ckn dclk out",
        f"echo running {cycles} clock cycles",
        f"tran 10p {cycles * 5 + 2.5}n 0 20p",
        "let external = v(clkp) - v(clkn)",
        "let internal = v(ckp) - v(ckn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata timing.dat external internal out dclk",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def resistors():
    """A folder with its tails off and the ring alone: the load and the ring segments."""
    return "\n".join([
        *header("SLIF model: folder load and ring segments"),
        "vavdd avdd 0 {vdd}",
        "",
        "* folder with its tails off, the outputs pulled 0.2 V below AVDD",
        "vtail vbh 0 0",
        "vcas vcas 0 {0.9 * vdd}",
        "vin gin 0 {vdd - 0.5}",
        "xfolder gin gin gin gin gin gin gin gin outp outn vcas vbh avdd 0 folder",
        "vload outp 0 {vdd - 0.2}",
        "vloadn outn 0 {vdd - 0.2}",
        "",
        "* ring with FA+ at 0.1 V and every other driver at 0",
        "vfa fa 0 0.1",
        "xring fa 0 0 0 0 0 0 0 " + " ".join(f"rt{i}" for i in range(32)) + " 0 interp_ring",
        "",
        ".control",
        "op",
        "let load_ohm = 0.2 / i(vload)",
        "let ring_ohm = 2 * 0.1 / (-i(vfa))",
        "echo load_ohm $&load_ohm",
        "echo ring_ohm $&ring_ohm",
        "print load_ohm ring_ohm > resistors.txt",
        ".endc",
        ".end",
        "",
    ])
