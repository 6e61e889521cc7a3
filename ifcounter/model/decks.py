"""Block decks of the model bench."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = "cells/ifc_channel.spice"

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""


def preamble(title, header, netlist):
    return f"""{title}

.include {header}
.include {netlist}
"""


def bench_file(path, title=True):
    """A bench file of the project with its bench includes inlined and every other path made absolute."""
    lines = (ROOT / path).read_text().splitlines()
    if not title:
        lines = lines[1:]
    text = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            if words[1].startswith("benches/"):
                text.append(bench_file(words[1]))
            else:
                text.append(f".include {ROOT / words[1]}")
        else:
            text.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(text) + "\n"


def top_wiring(net, path=CHANNEL):
    """The channel's wire capacitance on one net, as the Cw_ line of its netlist gives it."""
    text = (ROOT / path).read_text()
    match = re.search(rf"^Cw_{net}\s+{net}\s+vss\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path} has no wire capacitance on {net}")
    return match.group(1)


BIAS_ONLY = """
* supply, bias and references of a core on its own
Vdd vdd 0 {vdd}
Ibias vdd ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p
Vbl vbl 0 {v_bl}
Xical vdd 0 ibias vbn vbl vbl 0 nref nref ifc_ical
* The bias block is enabled from the operating point on, so that the short core runs see its
* settled branches. In the channel its branches dip for about 2 us after ana_en rises, within
* the firings that the controller discards.
Vbias_en bias_en 0 {vdd}
Xbias vdd 0 vbn bias_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Vota tail_ota 0 0
Vkp i_kp 0 {vdd}
Vref vref 0 {v_ref}
"""


def core_deck(title, header, netlist, current, boost, knee, stop, table):
    """ifc_core alone with a sink on its node, vref and vr through the bench's impedances."""
    return preamble(title, header, netlist) + BIAS_ONLY.replace("Vref vref 0 {v_ref}\n", "") + f"""
.param t_en = 20n
.param i_test = {current:.6e}
.param i_boost = {boost:.6e}
.param v_knee = {knee:.6f}
Ven_src en_s 0 pwl(0 0 {{t_en}} 0 {{t_en + 0.2n}} {{vdd}})
Ren_src en_s ana_en 100

* references through their source impedance, vref decoupled as in the channel
Vr_src vr_s 0 {{v_r}}
Rr_src vr_s vr 200
Vref_src vref_s 0 {{v_ref}}
Rref_src vref_s vref 2k
XCvref vref 0 cap_cmim w=30u l=30u  $ 1.4 pF, the channel's vref decoupling

* node current, with a fast pull above the knee so that slow runs reach the trip sooner
* The pull has faded to under 1e-4 of itself 10 mV below the knee, well before the comparator moves.
Bsink vint 0 I = {{i_test}} + {{i_boost}} * 0.5 * (1 + tanh((v(vint) - {{v_knee}}) / 2m))
Xcore vdd 0 vint vref vr ana_en tail_cmp i_inv i_dly fire ifc_core
Cfire fire 0 5f

{CONTROL_HEAD}
save v(vint) v(xcore.rst_gate) v(vdd)
tran 20p {stop:.6e} 0 1n
wrdata {table} v(vint) v(xcore.rst_gate) v(vdd)
.endc
.end
"""


def input_deck(title, header, netlist, current, top, bottom, hold, ramp, reset, table):
    """Input stage carrying a column current, its node forced through two sawtooth periods."""
    points = [f"+ 0 {top:.6f} {hold:.6e} {top:.6f}"]
    at = hold
    for _ in range(2):
        points.append(f"+ {at + ramp:.6e} {bottom:.6f} {at + ramp + reset:.6e} {top:.6f}")
        at += ramp + reset
    step = min(ramp / 200, 20e-9)
    return preamble(title, header, netlist) + f"""
* supply, references and bias
Vdd vdd 0 {{vdd}}
Vbl_src vbl_s 0 {{v_bl}}
Rbl_src vbl_s vbl 2k
XCvbl vbl 0 cap_cmim w=30u l=30u  $ 1.4 pF, the channel's vbl decoupling
Ibias vdd ibias {{i_fs}}
Ribias ibias 0 1g
Cibias ibias 0 0.5p
Ven ana_en 0 {{vdd}}
Vcal cal 0 0

* bitline with its column current
Cbl bl 0 500f
Icol bl 0 {current:.6e}

* node swept as the core would swing it
Vint vint 0 pwl(
{chr(10).join(points)} )

Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Xinput vdd 0 bl vint vbl ana_en tail_ota i_kp bl ifc_input

* comparator tail and one-shot sinks held at their working levels
Vcmp_load tail_cmp 0 0.9
Vinv_load i_inv 0 {{vdd - 0.4}}
Vdly_load i_dly 0 {{vdd - 0.4}}

* top wiring, as in the channel
Cw_vbn vbn 0 {top_wiring("vbn")}
Cw_bl bl 0 {top_wiring("bl")}

{CONTROL_HEAD}
save v(vint) i(vint)
tran {step / 10:.4e} {at:.6e} 0 {step:.4e}
wrdata {table} v(vint) i(vint)
.endc
.end
"""


def trip_deck(title, header, netlist, stop, table):
    """Core on a slow ramp, its reset tied to the node to keep it inert."""
    return preamble(title, header, netlist) + BIAS_ONLY + f"""
.param t_en = 20n
Ven_src en_s 0 pwl(0 0 {{t_en}} 0 {{t_en + 0.2n}} {{vdd}})
Ren_src en_s ana_en 100

* node ramped 30 mV across the trip, about 100 times slower than at full scale
Vsweep vint 0 pwl(0 {{v_ref + 15m}} {stop:.6e} {{v_ref - 15m}})
Xcore vdd 0 vint vref vint ana_en tail_cmp i_inv i_dly fire ifc_core
Cfire fire 0 5f

{CONTROL_HEAD}
save v(vint) v(fire) v(vdd)
tran 20p {stop:.6e} 0 1n
wrdata {table} v(vint) v(fire) v(vdd)
.endc
.end
"""


def noise_deck(title, header, netlist, level):
    """Comparator noise with the node held at the trip."""
    return preamble(title, header, netlist) + BIAS_ONLY + f"""
Ven ana_en 0 {{vdd}}

* node held at the static trip
* The one-shot's delay source is starved, so it fires once and holds its latch. With the delay running
* the held node made it oscillate and the operating point never settled.
Vin vint 0 dc {level:.6f} ac 1
Vdly_off dly_off 0 {{vdd}}
Xcore vdd 0 vint vref vint ana_en tail_cmp i_inv dly_off fire ifc_core
Cfire fire 0 5f

.control
set num_threads=1
op
ac lin 1 1k 1k
let gain = mag(v(xcore.cmp_b))
echo "gain_dc = $&gain"
noise v(xcore.cmp_b) vin dec 20 1k 20g
setplot noise2
echo "onoise_total = $&onoise_total"
echo "inoise_total = $&inoise_total"
.endc
.end
"""


def leak_deck(title, header, netlist, levels, first, flat, table):
    """Channel at zero input with its node held on settled levels."""
    step = 50e-9
    points = [f"+ 0 {levels[0]:.6f}"]
    at = first
    for previous, level in zip(levels, levels[1:]):
        points.append(f"+ {at:.6e} {previous:.6f} {at + step:.6e} {level:.6f}")
        at += flat
    points.append(f"+ {at:.6e} {levels[-1]:.6f} )")
    held = "\n".join(points)
    return preamble(title, header, netlist) + HARNESS_PARAMETERS.format(fraction=0) + bench_file(
        "benches/lib/harness.inc") + f"""
* node held on settled levels
* The first level lasts longest, because the bitline loop rings for about 20 us after enable at zero input.
Vhold xdut.vint 0 pwl(
{held}

{CONTROL_HEAD}
save v(xdut.vint) i(vhold)
tran 5n {at:.6e} 0 5n
wrdata {table} v(xdut.vint) i(vhold)
.endc
.end
"""


def ical_deck(title, header, netlist):
    """I_cal into the input stage with its keeper, node held at mid swing, as the ical bench runs it."""
    return preamble(title, header, netlist) + bench_file("benches/ical.sp", title=False)


HARNESS_PARAMETERS = """
.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param i_col = {{i_fs * {fraction}}}
"""


def channel_deck(title, header, netlist, fraction, stop, table):
    """Whole channel at a fraction of full scale, through the channel benches' harness."""
    return preamble(title, header, netlist) + HARNESS_PARAMETERS.format(fraction=fraction) + bench_file(
        "benches/lib/harness.inc") + f"""
{CONTROL_HEAD}
save v(fire) v(vdd)
tran 0.1n {stop:.6e} 0 5n
wrdata {table} v(fire) v(vdd)
.endc
.end
"""


def startup_deck(title, header, netlist, stop, table):
    """Channel with the controller in d_cosim from the OFF state, through the start-up bench's harness."""
    return preamble(title, header, netlist) + """
.param t_col = 0
.param i_col = 0
.param t_release = 0.5u
.param t_enable = 1u
""" + bench_file("benches/lib/controller.inc") + f"""
{CONTROL_HEAD}
save v(fire) v(vdd) v(en) v(cal)
tran 0.1n {stop:.6e} 0 2n
wrdata {table} v(fire) v(vdd) v(en) v(cal)
.endc
.end
"""
