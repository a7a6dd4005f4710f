"""The bench-only copies of product netlists stay equal to the product.

benches/hold_dc.inc holds th_core's hold-state switch network as a flat copy (th_sw, and the
flip switches of th_flip as their main devices), and benches/noise_cu0.inc holds ota_core
without its cu_pair instances. Each copy must carry the product's sizes and instances.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt(path, name):
    """Instance lines of one .subckt (continuations joined), keyed by instance name."""
    lines, inside, out = open(os.path.join(ROOT, path)).read().splitlines(), False, []
    for line in lines:
        if re.match(rf"\.subckt\s+{name}\s", line):
            inside = True
            continue
        if inside and re.match(rf"\.ends\s+{name}\b", line):
            break
        if inside and not line.startswith("*") and line.strip():
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line.strip())
    assert out, f"no .subckt {name} in {path}"
    return {ln.split()[0]: ln for ln in out}


def params(line):
    return dict(re.findall(r"(\w+)=([^\s]+)", line))


def test_hold_dc_switches_follow_th_core():
    sw = subckt("ip/th_core.sp", "th_sw")
    fl = subckt("ip/th_core.sp", "th_flip")
    hold = subckt("benches/hold_dc.inc", "th_hold_dc")
    for name in ("xs_p", "xs_n", "xt_p", "xt_n", "xr_o", "xcs_p", "xcs_n",
                 "xrin_pn", "xrin_pp", "xrin_nn", "xrin_np"):
        assert params(hold[name]) == params(sw[name]), name
        assert hold[name].split()[-1 - len(params(sw[name]))] == sw[name].split()[-1 - len(params(sw[name]))], name
    for side in ("p", "n"):
        product = params(fl[f"xf_{side}"])
        standin = params(hold[f"xmf_{side}"])
        assert standin["w"] == product["w"] and standin["l"] == "0.15", side


def test_ota_core_cu0_is_ota_core_without_cu_pair():
    core = subckt("ip/ota_core.sp", "ota_core")
    cu0 = subckt("benches/noise_cu0.inc", "ota_core_cu0")
    kept = {k: v for k, v in core.items() if not v.endswith("cu_pair") and "cu_pair" not in v.split()[-3:]}
    assert set(cu0) == set(kept)
    for k in kept:
        assert cu0[k].split() == kept[k].split(), k
