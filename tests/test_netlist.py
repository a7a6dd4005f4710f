"""python/netlist.py, the one reader of SPICE netlists, on known answers: netlists written
inline here and the files of tests/cases/netlist/ (ota_core.sp including two cells, one of them
twice), and its users python/opcheck.py and layout/ota_core.py on those files. Every fault of
the input must stop the reader with a NetlistError, never be passed over."""
import importlib.util
import os

import pytest

import netlist
import opcheck
import stress_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "netlist")


def layout_module():
    spec = importlib.util.spec_from_file_location(
        "layout_ota_core", os.path.join(ROOT, "layout", "ota_core.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---- lines and tokens ----------------------------------------------------------------------

def test_logical_lines_comments_continuations_case():
    text = ("* title comment\n"
            "R1 A B 1K ; inline comment\n"
            "   * indented comment\n"
            "\n"
            "+ TC=0.1 $ inline comment after a blank\n"
            "xnet$1 n$2 m cell\n"
            "  + w=2\n"
            ".include Sub/File.SP\n")
    assert netlist.logical_lines(text) == [
        (2, "r1 a b 1k tc=0.1"),
        (6, "xnet$1 n$2 m cell w=2"),
        (8, ".include Sub/File.SP")]


def test_title_line_is_not_read():
    text = "switches: a deck's title\nx1 a b cell\n"
    assert netlist.logical_lines(text, title=True) == [(2, "x1 a b cell")]
    assert netlist.logical_lines(text)[0] == (1, "switches: a deck's title")


def test_tokens_braces_and_spaced_parameters():
    assert netlist.tokens("x1 a b c w = {max(1, w/5)} l= 2 nf =4 m=2") == [
        "x1", "a", "b", "c", "w={max(1, w/5)}", "l=2", "nf=4", "m=2"]
    assert netlist.tokens("v1 a 0 {vdd}") == ["v1", "a", "0", "{vdd}"]


def test_parse_element():
    el = netlist.parse_element("xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l={lm} nf=2 m=3 mult=3")
    assert el.name == "xm1"
    assert el.nets == ["d", "g", "s", "b"]
    assert el.cell == "sky130_fd_pr__nfet_01v8"
    assert el.params == {"w": "4", "l": "{lm}", "nf": "2", "m": "3", "mult": "3"}


# ---- structure -----------------------------------------------------------------------------

DECK = """deck title, not read
.param vdd = 1.8
.subckt Inv a y vdd vss params: wn=1 wp={2*wn}
.param half = {wn}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ic v(y)=0
.ends inv
vdd vdd 0 {vdd}
xi1 in mid vdd 0 inv wn=2
.control
xi9 this is control language, not netlist
.endc
xi2 mid out vdd 0 inv
.end
xi3 after the end
"""


def test_subckt_and_top_level():
    n = netlist.parse(DECK, title=True)
    assert list(n.subckts) == ["inv"]
    inv = n.subckts["inv"]
    assert inv.ports == ["a", "y", "vdd", "vss"]
    assert inv.params == {"wn": "1", "wp": "{2*wn}"}
    assert inv.local == {"half": "{wn}"}
    assert inv.directives == [".ic v(y)=0"]
    assert [e.name for e in inv.elements] == ["xn", "xp"]
    assert n.params == {"vdd": "1.8"}
    assert [e.name for e in n.elements] == ["vdd", "xi1", "xi2"]
    assert n.elements[1].params == {"wn": "2"}
    assert [(s, e.name) for s, e in n.instances()] == [
        ("inv", "xn"), ("inv", "xp"), (None, "xi1"), (None, "xi2")]
    assert [e.name for _, e in n.instances("INV")] == ["xi1", "xi2"]


def test_includes_followed_once_relative_and_case_kept():
    n = netlist.read(os.path.join(CASE, "core.sp"))
    assert sorted(n.subckts) == ["amp", "cap_pair", "ota_core"]
    names = [os.path.relpath(f, CASE) for f in n.files]
    assert names == ["core.sp", os.path.join("cells", "amp.sp"),
                     os.path.join("cells", "Cap_Pair.sp")]
    core = n.subckts["ota_core"]
    assert core.ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vb"]
    assert core.elements[0].params == {"m": "1"}
    assert core.elements[1].params == {"w": "3.5", "l": "4"}
    amp = n.subckts["amp"]
    assert amp.elements[2].params == {"w": "2", "l": "1", "nf": "1", "m": "4", "mult": "4"}


def test_includes_not_followed():
    n = netlist.read(os.path.join(CASE, "core.sp"), includes=False)
    assert list(n.subckts) == ["ota_core"]
    assert n.directives == [".include cells/amp.sp", ".include 'cells/Cap_Pair.sp'"]


def test_read_dir():
    n = netlist.read_dir(CASE)
    assert sorted(n.subckts) == ["amp", "cap_pair", "ota_core"]


def test_ip_reads():
    n = netlist.read_dir(os.path.join(ROOT, "ip"))
    for name in ("ota_core", "ota_main", "boost_n", "boost_p", "cu_pair", "bias", "sw_boot"):
        assert n.subckts[name].elements, name


def test_ip_files_begin_with_their_title():
    for fn in sorted(os.listdir(os.path.join(ROOT, "ip"))):
        if fn.endswith(".sp"):
            with open(os.path.join(ROOT, "ip", fn)) as f:
                first = f.readline()
            assert first.startswith(f"* {fn[:-3]}: "), fn


# ---- values --------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("18", 18.0), ("{18}", 18.0), ("{ 0.5 }", 0.5), ("-2.5e-3", -2.5e-3), ("400f", 4e-13),
    ("2.5MEG", 2.5e6), ("10u", 1e-5), ("3k", 3e3), (".5", 0.5)])
def test_number(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


def test_number_parameters():
    params = {"w": "{x}", "x": "7", "c": "400f"}
    assert netlist.number("{w}", params) == 7.0
    assert netlist.number("{C}", params) == pytest.approx(4e-13)


@pytest.mark.parametrize("text, params", [
    ("{0.29*w}", {"w": "1"}), ("{w}", None), ("{w}", {}), ("w", {"w": "1"}), ("1x", None),
    ("{a}", {"a": "{b}", "b": "{a}"}), ("", None)])
def test_number_refuses(text, params):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text, params)


# ---- faults --------------------------------------------------------------------------------

@pytest.mark.parametrize("text, says", [
    ("+ w=1\n", "continuation with no line"),
    ("x1 a b cell w={1\n", "unclosed"),
    ("x1 a b cell w=1}\n", "no '{'"),
    ("x1 a b cell name='a\n", "unclosed quote"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "inside .subckt"),
    (".subckt a x\nr1 x 0 1k\n", "with no .ends"),
    (".subckt a x\n.ends b\n", "closes .subckt a"),
    (".ends\n", "no .subckt open"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "defined again"),
    ("x1 w=2\n", "no token after its name"),
    (".control\nop\n", "no .endc"),
    (".include\n", "with no file"),
    (".include missing_file.sp\n", "not found"),
    ("x1 a b =\n", "'='"),
])
def test_faults(text, says):
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.parse(text, source="case.sp", base=CASE)


def test_missing_file():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read(os.path.join(CASE, "no_such.sp"))
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read_dir(os.path.join(CASE, "no_such_folder"))


# ---- its users -----------------------------------------------------------------------------

def test_opcheck_flatten():
    defs = netlist.read_dir(CASE).subckts
    flat = opcheck.flatten("ota_core", "xo", ["vdd", "0", "in_p", "in_n", "op", "on", "vbias"],
                           defs)
    mos = {d["name"]: d for d in flat if d["kind"] == "mos"}
    caps = {d["name"]: d for d in flat if d["kind"] == "cap"}
    assert list(mos) == ["xo.xa.xm1", "xo.xa.xm2", "xo.xa.xmt", "xo.xa.xml1"]
    m1 = mos["xo.xa.xm1"]
    assert (m1["d"], m1["g"], m1["s"], m1["b"]) == ("on", "in_p", "xo.xa.tail", "0")
    assert (m1["type"], m1["lvt"], m1["w"], m1["l"], m1["nf"], m1["m"]) == ("n", False, 4, 0.5, 2, 1)
    assert mos["xo.xa.xm2"]["w"] == 4.0
    mt = mos["xo.xa.xmt"]
    assert (mt["g"], mt["lvt"], mt["nf"], mt["m"]) == ("vbias", True, 1, 4)
    ml = mos["xo.xa.xml1"]
    assert (ml["type"], ml["nf"], ml["m"], ml["s"]) == ("p", 1, 2, "vdd")
    assert caps["xo.xa.xcl"]["a"] == "op" and caps["xo.xa.xcl"]["w"] == "10"
    assert (caps["xo.xc.xc1"]["a"], caps["xo.xc.xc1"]["b"], caps["xo.xc.xc1"]["w"]) == (
        "in_n", "op", "{w}")
    assert (caps["xo.xc.xc2"]["a"], caps["xo.xc.xc2"]["b"]) == ("in_p", "on")


def test_opcheck_deck_instance(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include ../ip/ota_core.sp\n.subckt shell a b\nxo A B\n"
                    "+ c d e f g ota_core\n.ends shell\nx2 p q r s t u v ota_core\n")
    assert opcheck.deck_instance(str(deck)) == ("xo", ["a", "b", "c", "d", "e", "f", "g"])
    deck.write_text("* deck\nx1 a b c d e f g ota_core w={1\n")
    with pytest.raises(opcheck.OpCheckError, match="unclosed"):
        opcheck.deck_instance(str(deck))


def test_layout_read_core():
    ports, mos, mims = layout_module().read_core(os.path.join(CASE, "core.sp"))
    assert ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vb"]
    assert list(mos) == ["xa.xm1", "xa.xm2", "xa.xmt", "xa.xml1"]
    assert mos["xa.xmt"] == dict(d="xa.tail", g="vb", s="vss", b="vss",
                                 model="sky130_fd_pr__nfet_01v8_lvt", pmos=False, lvt=True,
                                 w=2.0, l=1.0, nf=1, m=4)
    assert mos["xa.xml1"]["pmos"] and mos["xa.xml1"]["m"] == 2
    assert mims == {"xa.xcl": dict(top="outp", bot="vss", w=10.0, l=10.0),
                    "xc.xc1": dict(top="inn", bot="outp", w=3.5, l=4.0),
                    "xc.xc2": dict(top="inp", bot="outn", w=3.5, l=4.0)}


def test_layout_refuses_an_expression(tmp_path):
    (tmp_path / "core.sp").write_text(
        ".subckt ota_core a b\nxc a b cap_pair w={2*3}\n.ends\n"
        ".subckt cap_pair p n w=7 l=7\nxc1 p n sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n.ends\n")
    with pytest.raises(SystemExit, match="expressions are not evaluated"):
        layout_module().read_core(str(tmp_path / "core.sp"))


def test_stress_post_devices():
    devs = stress_post.devices(os.path.join(ROOT, "ip", "sw_boot.sp"))
    assert devs["xmsw"] == ("in", "ng", "out", "vss")
    assert all(len(nets) == 4 for nets in devs.values())
