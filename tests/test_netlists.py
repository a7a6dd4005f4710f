"""The bench-only copies of product netlists stay equal to the product.

benches/hold_dc.inc holds th_core's hold-state switch network as a flat copy (th_sw, and the
flip switches of th_flip as their main devices), and benches/noise_cu0.inc holds ota_core
without its cu_pair instances. Each copy must carry the product's sizes and instances.
"""
import os

import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt(path, name):
    """The elements of one .subckt (python/netlist.py reads the file), keyed by name."""
    sub = netlist.read(os.path.join(ROOT, path), includes=False).subckts.get(name)
    assert sub is not None and sub.elements, f"no .subckt {name} in {path}"
    return {el.name: el for el in sub.elements}


def test_hold_dc_switches_follow_th_core():
    sw = subckt("ip/th_core.sp", "th_sw")
    fl = subckt("ip/th_core.sp", "th_flip")
    hold = subckt("benches/hold_dc.inc", "th_hold_dc")
    for name in ("xs_p", "xs_n", "xt_p", "xt_n", "xr_o", "xcs_p", "xcs_n",
                 "xrin_pn", "xrin_pp", "xrin_nn", "xrin_np"):
        assert hold[name].params == sw[name].params, name
        assert hold[name].cell == sw[name].cell, name
    for side in ("p", "n"):
        product = fl[f"xf_{side}"].params
        standin = hold[f"xmf_{side}"].params
        assert standin["w"] == product["w"] and standin["l"] == "0.15", side


def test_ota_core_cu0_is_ota_core_without_cu_pair():
    core = subckt("ip/ota_core.sp", "ota_core")
    cu0 = subckt("benches/noise_cu0.inc", "ota_core_cu0")
    kept = {k: v for k, v in core.items() if v.cell != "cu_pair"}
    assert set(cu0) == set(kept)
    for k in kept:
        assert (cu0[k].args, cu0[k].params) == (kept[k].args, kept[k].params), k
