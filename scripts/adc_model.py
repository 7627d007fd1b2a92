#!/usr/bin/env python3
"""rimsar converter model from block runs"""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import gen_adc_decks  # noqa: E402
from adc_metrics import (LSB_V, MeasurementError, ideal_code, read_json, read_named, read_table,  # noqa: E402
                         read_waves, value_at)
from comp_bench import NUMBER, SPICEINIT, comparator_include, run_deck  # noqa: E402
from input_path import copy_columns, copy_errors, worst  # noqa: E402
from model.converter import (BIT_UNITS, BITS, DUMMY, MOVING_BITS, RATE_HZ, SOURCES,  # noqa: E402
                             Converter, InputPath, Parameters, dnl_inl_lsb, preamp_input_sigma_v,
                             preamp_output_variance_eq14, quantization_sigma_v)
from model.measures import (check_coherent, enob_bits, noise_power_lsb2, prime_below,  # noqa: E402
                            sine_amplitude_v, sndr_db, spectrum_dbfs, thd_db)

SAMPLES = 16384
CYCLES = 1637
LEVEL_DBFS = -0.5
SEED = 1
SPREAD_SEEDS = range(1, 6)
RECORD = "adc_model.json"

# Comparator offset spread at the comparator inputs: offset_sigma of comp_mismatch,
# extracted comparator, ss_cold, 40 samples. It moves only the DC bin of the spectrum.
OFFSET_SIGMA_V = 3.11e-3
OFFSET_SIGMA_SOURCE = "offset_sigma of comp_mismatch, extracted comparator, ss_cold, 40 samples"

# Comparator noise over equation 14's at the comparator inputs: noise_mv of comp_noise,
# extracted comparator, ss_cold (0.4025 mV), over equation 14's 0.2320 mV from this bench's
# drop, C_P and gain at ss_cold. At tt the same runs give 0.4701 over 0.2509 mV, 1.874.
COMPARATOR_NOISE_EXCESS = 1.735
COMPARATOR_NOISE_SOURCE = ("noise_mv of comp_noise, extracted comparator, ss_cold, 0.4025 mV, "
                           "over equation 14's 0.2320 mV at the same corner")
PARAMETER_NAMES = ("caps_p", "caps_n", "total_p", "total_n", "drop_v", "c_p", "gain", "tau_s",
                   "window_s", "temp_c", "offset_sigma_v", "unit_sigma", "noise_excess")
PATH_NAMES = ("levels_v", "tau_in_s", "top_v", "top_a", "capacitance_f")

AC_HZ = 1e6
CAP_BITS = list(MOVING_BITS) + [DUMMY]

# Input-path timing of a conversion, as in bench/input_path.sp: the bits return to the
# bus and top closes at rising 0, smp closes at falling 0 and top opens at rising 4.
CYCLE_NS = 62.5
RISING_0_NS = 62.5
SMP_CLOSE_NS = RISING_0_NS + CYCLE_NS / 2
TOP_OPEN_NS = RISING_0_NS + 4 * CYCLE_NS
TRACK_WINDOW_S = (TOP_OPEN_NS - SMP_CLOSE_NS) * 1e-9

# Tracking copies, each a differential input and the state that the previous conversion
# left. The first puts vinp at 0.8 V, where the sampler's gates are weakest.
TRACK_COPIES = [(0.6, "down"), (0.9, "down"), (-0.3, "up")]
FIT_FROM, FIT_TO = 0.1, 1e-3
TRACK_STEP_NS = 0.5
PATH_STEP_NS = 2.0
SOURCE_TOLERANCE_V = 1e-6

# Input path through the project's sine on transistors, one copy for each sample in
# decks of SINE_DECK_SAMPLES, JOBS decks at a time.
SINE_SAMPLES = gen_adc_decks.SINE_SAMPLES
SINE_CYCLES = gen_adc_decks.SINE_CYCLES["nyquist"]
SINE_OMEGA_PER_NS = 2 * np.pi * SINE_CYCLES / SINE_SAMPLES / gen_adc_decks.CONVERSION_NS
SINE_DECK_SAMPLES = 8
JOBS = 2
PATH_SOURCES = ("capacitor_weights", "settling", "tracking")

# Input side at bottom-plate levels across the inputs' range, 25 mV apart because its lag
# peaks sharply near 0.75 V at ss_cold; top switch over half a volt either side of vrefp,
# where the top plate goes when smp closes on a full step.
PATH_LEVELS_V = tuple(round(0.025 * index, 3) for index in range(41))
PATH_AC_HZ = 1e6
TOP_SWEEP_V = 0.5
TOP_SWEEP_STEP_V = 1e-3
SOURCE_OHMS = 100
PATH_REPORT_LEVELS_V = (0.0, 0.25, 0.5, 0.75, 1.0)
PATH_REPORT_CURRENTS_A = (-12e-6, -8e-6, -4e-6, -2e-6, 2e-6, 4e-6, 8e-6, 12e-6)

# SNDR against input frequency: the prime number of cycles in the record nearest below
# each fraction of the rate.
SWEEP_FRACTIONS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.484, 0.5)

# The 16 levels of adc_levels: code centres over 95% of full scale.
LEVEL_CODES = [round(511.5 + (index - 7.5) * 0.95 * 1024 / 15) for index in range(16)]
LEVEL_SOURCES = ("capacitor_weights", "comparator_noise", "ktc", "settling")

SHARE_NAMES = {"quantization": "quantization", "capacitor_weights": "capacitor weights",
               "capacitor_mismatch": "capacitor mismatch",
               "comparator_offset": "comparator offset", "comparator_noise": "comparator noise",
               "ktc": "kT/C sampling noise", "settling": "input-path settling",
               "tracking": "input-path tracking"}


# decks

def includes(header, netlist, cells=None):
    lines = [f".include {header}", f".include {netlist}"]
    comparator = comparator_include(netlist, ROOT)
    if comparator:
        lines.append(comparator)
    lines.append(f".include {ROOT}/netlist/rimsar_analog.spice")
    if cells:
        lines.append(f".include {cells}")
    return "\n".join(lines)


def analog_instance(name, ports):
    """rimsar_analog with its controls on the nodes that ports maps them to, else low."""
    controls = (["smp", "top", "vc", "cmp_en"] + [f"bs{bit}" for bit in MOVING_BITS]
                + [f"up{bit}" for bit in MOVING_BITS] + [f"dn{bit}" for bit in MOVING_BITS])
    nodes = [ports.get(port, port) for port in ["vinp", "vinn", "vrefp", "vcm"]] + [ports.get("clk", "0")]
    nodes += [ports.get(control, "0") for control in controls]
    nodes += [ports.get("q", f"{name}_q"), ports.get("qb", f"{name}_qb"), "vdda", "0"]
    lines, line = [], name
    for node in nodes:
        if len(line) + len(node) > 88:
            lines.append(line)
            line = "+"
        line += " " + node
    lines.append(line + " rimsar_analog")
    return "\n".join(lines)


def dac_deck(header, netlist):
    """Capacitance from each bit's bottom plates to its top plate, by AC current into the
    held top plate, with the converter's own array, switches, drivers and comparator."""
    holds = []
    for side in ("p", "n"):
        for bit in MOVING_BITS:
            holds.append(f"vb{side}{bit} xana.xdac.b{side}{bit} 0 dc 0.5 ac 0")
        holds.append(f"vb{side}{DUMMY} xana.bus{side} 0 dc 0.5 ac 0")
        holds.append(f"vt{side} xana.top{side} 0 dc 1.0 ac 0")
    runs = []
    for bit in CAP_BITS:
        runs += [f"alter vbp{bit} ac = 1", f"alter vbn{bit} ac = 1",
                 f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                 f"let cap_p{bit} = abs(imag(i(vtp)))/(2*pi*{AC_HZ:.0f})",
                 f"let cap_n{bit} = abs(imag(i(vtn)))/(2*pi*{AC_HZ:.0f})",
                 f"print cap_p{bit} >> dac_caps.txt",
                 f"print cap_n{bit} >> dac_caps.txt",
                 f"alter vbp{bit} ac = 0", f"alter vbn{bit} ac = 0", "destroy all"]
    for side in ("p", "n"):
        runs += [f"alter vt{side} ac = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                 f"let total_{side} = abs(imag(i(vt{side})))/(2*pi*{AC_HZ:.0f})",
                 f"print total_{side} >> dac_caps.txt",
                 f"alter vt{side} ac = 0", "destroy all"]
    return f"""* rimsar adc_model, capacitance on the top plates
{includes(header, netlist)}

* supplies, references and input
vdda vdda 0 {{vdd}}
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 50
rinp vcm vinp 100
rinn vcm vinn 100

* converter with every switch open and the comparator in reset
{analog_instance("xana", {})}

* bottom plates at vcm and top plates at vrefp, as when the conversion starts
{chr(10).join(holds)}

* kit parameters of cap_mim_m3_1: mismatch per root area and capacitance per area
vmm mm_probe 0 {{sw_mm_cmim}}
vca ca_probe 0 {{sw_cap_mim_ca}}

.control
op
let sw_mm_cmim = v(mm_probe)
let sw_cap_mim_ca = v(ca_probe)
echo "* name = value" > dac_caps.txt
print sw_mm_cmim >> dac_caps.txt
print sw_cap_mim_ca >> dac_caps.txt
destroy all
{chr(10).join(runs)}
.endc
.end
"""


def comparator_deck(header, netlist, cells):
    """The comparator on the DAC's capacitance, clocked through the drivers' clock gate,
    1 mV input; C_P from the admittance of dip and din held at points of the window."""
    return f"""* rimsar adc_model, comparator drop, gain and C_P
{includes(header, netlist, cells)}

* supplies and reference
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50

* top-plate switches to vrefp
vtop top_s 0 pwl(0 {{vdd}} 8n {{vdd}} 8.2n 0)
rtop top_s top_g 50
vtopb topb_s 0 pwl(0 0 8n 0 8.2n {{vdd}})
rtopb topb_s top_gb 50
xtop_np inp top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_pp inp top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_nn inn top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_pn inn top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input, 1 mV differential, each input the top plate of one DAC side
vip_src vip_s 0 pwl(0 0.5 10n 0.5 10.2n 0.5005)
rip vip_s vip_b 100
xdac_p inp vip_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
vin_src vin_s 0 pwl(0 0.5 10n 0.5 10.2n 0.4995)
rin vin_s vin_b 100
xdac_n inn vin_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512

* clock and enable into the comparator's clock gate
vclk clk_s 0 pulse(0 {{vddd}} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_s clk 50
ven en_s 0 {{vddd}}
ren en_s cmp_en 50

* comparator and its logic loads
xcmp inp inn clk cmp_en q qb vdda vdda vdda 0 rimsar_comparator
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f $ wire to the logic
cw_qb qb 0 2f $ wire to the logic

* frozen copy, with dip, din and the tail held at one instant of the transient
* The gated clock gate holds cmp_clkb high and cmp_clk is held high, so the tail switch
* conducts and the latch is held in reset, loading dip and din as it does before it fires.
vh_inp f_inp 0 dc 1.0
vh_inn f_inn 0 dc 1.0
xf f_inp f_inn 0 0 f_q f_qb vdda vdda vdda 0 rimsar_comparator
vh_clk xf.cmp_clk 0 dc {{vdd}}
vh_tail xf.tail 0 dc 0
vh_dip xf.dip 0 dc {{vdd}} ac 1
vh_din xf.din 0 dc {{vdd}} ac 1

.control
save v(vdda) v(inp) v(inn) v(xcmp.dip) v(xcmp.din) v(xcmp.tail) v(xcmp.cmp_clk) v(xcmp.lp)
tran 0.02n 50n

* find the window, from the tail switch closing to the latch starting to fire
let half = mean(v(vdda))/2
let tenth = mean(v(vdda))/10
meas tran t_start when v(xcmp.cmp_clk)=$&half rise=1
meas tran t_end when v(xcmp.lp)=$&tenth rise=1
let t_sense = t_start - 0.5e-9
meas tran in_p find v(inp) at=$&t_sense
meas tran in_n find v(inn) at=$&t_sense
meas tran pre_p find v(xcmp.dip) at=$&t_sense
meas tran pre_n find v(xcmp.din) at=$&t_sense
meas tran out_p find v(xcmp.dip) at=$&t_end
meas tran out_n find v(xcmp.din) at=$&t_end
let window = t_end - t_start
let gain = (out_n - out_p)/(in_p - in_n)
let drop = (pre_p + pre_n)/2 - (out_p + out_n)/2
echo "# name value" > comparator.txt
echo "window_s $&window" >> comparator.txt
echo "gain $&gain" >> comparator.txt
echo "drop_v $&drop" >> comparator.txt
save all

* take C_P at the middle of each slice of the window
let points = 8
let slice = window/points
let k = 0
while k < points
  let t_k = t_start + (k + 0.5)*slice
  meas tran h_inp find v(inp) at=$&t_k
  meas tran h_inn find v(inn) at=$&t_k
  meas tran h_tail find v(xcmp.tail) at=$&t_k
  meas tran h_dip find v(xcmp.dip) at=$&t_k
  meas tran h_din find v(xcmp.din) at=$&t_k
  alter vh_inp dc = $&h_inp
  alter vh_inn dc = $&h_inn
  alter vh_tail dc = $&h_tail
  alter vh_dip dc = $&h_dip
  alter vh_din dc = $&h_din
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let c_k = (abs(imag(i(vh_dip))) + abs(imag(i(vh_din))))/(4*pi*{AC_HZ:.0f})
  set c_val = "$&c_k"
  setplot tran1
  echo "c_p_$&k $c_val" >> comparator.txt
  let k = k + 1
end
.endc
.end
"""


def bottom_mean(side):
    """The unit-weighted mean of one side's bottom plates, the dummy's on the bus, as
    input_path reads the voltage across the capacitors."""
    terms = [f"{BIT_UNITS[bit]}*v(xana.xdac.b{side}{bit})" for bit in MOVING_BITS]
    return "(" + " + ".join(terms + [f"v(xana.bus{side})"]) + f")/{sum(BIT_UNITS.values()) + 1}"


def path_deck(header, netlist):
    """The input path's two parts at the corner, every switch of the tracking phase closed:
    the input side's lag tau_in(x) = -Im(H)/omega of the bottom plates' mean at each level x,
    with the top plates held at vrefp, and the top switches' current against the top plate."""
    closed = {"smp": "high", "top": "high"}
    closed.update({f"bs{bit}": "high" for bit in MOVING_BITS})
    runs = []
    for index, level in enumerate(PATH_LEVELS_V):
        runs += [f"alter vsrcp dc = {level:g}", f"alter vsrcn dc = {level:g}",
                 f"ac lin 1 {PATH_AC_HZ:g} {PATH_AC_HZ:g}"]
        for side in ("p", "n"):
            runs += [f"let tau_{side}{index} = -imag({bottom_mean(side)})/(2*pi*{PATH_AC_HZ:.0f})",
                     f"print tau_{side}{index} >> path_input.txt"]
        runs.append("destroy all")
    for side in ("p", "n"):
        runs += [f"dc vt{side} {1.0 - TOP_SWEEP_V:g} {1.0 + TOP_SWEEP_V:g} {TOP_SWEEP_STEP_V:g}",
                 f"wrdata path_top_{side}.txt i(vt{side})", "destroy all"]
    return f"""* rimsar adc_model, input side and top switch
{includes(header, netlist)}

* supplies, reference and inputs through the source resistance
vdda vdda 0 {{vdd}}
vhigh high 0 {{vddd}}
vrefp_src vrefp 0 1.0
vcm_src vcm 0 0.5
vsrcp inp_src 0 dc 0.5 ac 1
vsrcn inn_src 0 dc 0.5 ac 1
rinp inp_src vinp {SOURCE_OHMS:g}
rinn inn_src vinn {SOURCE_OHMS:g}

* converter tracking: smp, top and every bus gate closed
{analog_instance("xana", closed)}

* top plates held at vrefp for the input side, swept for the top switch
vtp xana.topp 0 dc 1.0 ac 0
vtn xana.topn 0 dc 1.0 ac 0

.control
echo "* name = value" > path_input.txt
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def copy_lines(name, params, source_p, source_n, ports="smp top vc bs up dn", moved=("up", "dn")):
    """The input path of one side pair: sampler, DAC, drivers and the comparator as load.
    source_p and source_n are the element lines that drive inp_src and inn_src; moved names
    the nodes of every bit's up and dn controls, or formats of {bit}."""
    controls = {"vinp": "vinp", "vinn": "vinn", "vrefp": "vrefp", "vcm": "vcm", "clk": "0",
                "smp": "smp", "top": "top", "vc": "vc"}
    for bit in MOVING_BITS:
        controls[f"bs{bit}"] = "bs"
        controls[f"up{bit}"] = moved[0].format(bit=bit)
        controls[f"dn{bit}"] = moved[1].format(bit=bit)
    parameters = f" params: {params}" if params else ""
    return f"""* one input path with its own sources
.subckt {name} {ports} vdda{parameters}
{source_p}
{source_n}
rinp inp_src vinp {SOURCE_OHMS:g}
rinn inn_src vinn {SOURCE_OHMS:g}
vrefp_src ref_src 0 1.0
rrefp ref_src vrefp 50
vvcm_src cm_src 0 0.5
rvcm cm_src vcm 50
{analog_instance("xana", controls)}
.ends {name}"""


def track_copy_lines():
    return copy_lines("track_copy", "vin=0.5", "vsrcp inp_src 0 {vin}", "vsrcn inn_src 0 {1.0-vin}")


def copy_vectors(index):
    """Vectors of one copy in the order of copy_columns, named as the deck sees them."""
    columns = [column.replace(f"xc{index}.", f"xc{index}.xana.") for column in copy_columns(index)[1:]]
    return [column.replace("xana.inp_src", "inp_src").replace("xana.inn_src", "inn_src")
            for column in columns]


def window_controls():
    """Controls of one tracking window after a conversion that left each bit up or down."""
    vddd = "{vddd}"
    return f"""* controls
* The previous conversion ends with each bit down or up. Its bits float from
* 50 ns, rising 0 is at {RISING_0_NS:g} ns, smp closes at {SMP_CLOSE_NS:g} ns and top
* opens at {TOP_OPEN_NS:g} ns.
vsmp smp 0 pwl(0 0 {SMP_CLOSE_NS:g}n 0 {SMP_CLOSE_NS + 0.2:g}n {vddd})
vtop top 0 pwl(0 {vddd} 10n {vddd} 10.2n 0 {RISING_0_NS:g}n 0 {RISING_0_NS + 0.2:g}n {vddd} {TOP_OPEN_NS:g}n {vddd} {TOP_OPEN_NS + 0.2:g}n 0)
vvc vc 0 pwl(0 {vddd} {RISING_0_NS:g}n {vddd} {RISING_0_NS + 0.2:g}n 0)
vbs bs 0 pwl(0 0 {RISING_0_NS:g}n 0 {RISING_0_NS + 0.2:g}n {vddd})
vup up 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vdn dn 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vnone none 0 0"""


def window_deck(title, subcircuit, copies, prefix, header, netlist, max_step_ns=TRACK_STEP_NS):
    """Copies of the input path through one tracking window, each written to its own file.
    copies maps each copy's number to its instance line."""
    saves, writes = [], []
    for index in copies:
        vectors = copy_vectors(index)
        saves.append("save " + " ".join(vectors))
        writes.append(f"wrdata {prefix}{index}.txt " + " ".join(vectors))
    return f"""* rimsar adc_model, {title}
{includes(header, netlist)}

{subcircuit}

* supplies
vdda vdda 0 {{vdd}}

{window_controls()}

* copies
{chr(10).join(copies.values())}

.control
{chr(10).join(saves)}
option klu
tran 0.2n {TOP_OPEN_NS:g}n 0 {max_step_ns:g}n
set wr_singlescale
set wr_vecnames
{chr(10).join(writes)}
.endc
.end
"""


def tracking_deck(header, netlist):
    """Tracking from the plates that a full-scale code leaves, to the sampling instant."""
    copies = {}
    for index, (level, state) in enumerate(TRACK_COPIES, start=1):
        moved = "up none" if state == "up" else "none dn"
        copies[index] = f"xc{index} smp top vc bs {moved} vdda track_copy vin={0.5 + level / 2:g}"
    return window_deck("input-path tracking", track_copy_lines(), copies, "copy", header, netlist)


def split(copies, parts):
    """Copies in parts of nearly equal size, in order."""
    items = list(copies.items())
    size = -(-len(items) // parts)
    return [dict(items[start:start + size]) for start in range(0, len(items), size)]


def sine_phase(sample, instant_ns):
    """phi such that A sin(omega t + phi) is the sine of sample at instant_ns, in (-pi, pi]."""
    angle = 2 * np.pi * SINE_CYCLES * sample / SINE_SAMPLES - SINE_OMEGA_PER_NS * instant_ns
    return float(np.angle(np.exp(1j * angle)))


def ideal_sine_code(sample):
    return ideal_code(gen_adc_decks.sine_sample_v(sample % SINE_SAMPLES, SINE_CYCLES))


def sine_copy_lines():
    """A copy on the project's sine, shifted by phi, with each bit's up and dn on its own port."""
    amplitude = gen_adc_decks.sine_amplitude_v() / 2
    omega = SINE_OMEGA_PER_NS * 1e9
    ports = ("smp top vc bs " + " ".join(f"up{bit}" for bit in MOVING_BITS) + " "
             + " ".join(f"dn{bit}" for bit in MOVING_BITS))
    return copy_lines("sine_copy", "phi=0",
                      f"bsrcp inp_src 0 v = 0.5 + {amplitude:.9g} * sin({omega:.9g} * time + {{phi}})",
                      f"bsrcn inn_src 0 v = 0.5 - {amplitude:.9g} * sin({omega:.9g} * time + {{phi}})",
                      ports, ("up{bit}", "dn{bit}"))


def sine_decks(header, netlist, per_deck=SINE_DECK_SAMPLES):
    """One copy for each sample of the project's sine, copy k + 1 for sample k, each tracking
    its sample's window from the plates that the ideal code of the sample before leaves."""
    copies = {}
    for sample in range(SINE_SAMPLES):
        previous = ideal_sine_code(sample - 1)
        moved = [("up" if (previous >> bit) & 1 else "none") for bit in MOVING_BITS]
        moved += [("none" if (previous >> bit) & 1 else "dn") for bit in MOVING_BITS]
        copies[sample + 1] = (f"xc{sample + 1} smp top vc bs {' '.join(moved)} vdda sine_copy "
                              f"phi={sine_phase(sample, TOP_OPEN_NS):.9f}")
    decks = []
    for part, chunk in enumerate(split(copies, SINE_SAMPLES // per_deck)):
        first, last = min(chunk) - 1, max(chunk) - 1
        decks.append((f"sine{part + 1}", window_deck(f"input path through the sine, samples {first} to {last}",
                                                     sine_copy_lines(), chunk, "sine", header, netlist,
                                                     PATH_STEP_NS)))
    return decks


def levels_deck(header, netlist, cells, levels):
    """The generator's whole-converter deck for these levels, with this run's models and
    cells in place of the project paths that a plain bench gets from signoff."""
    text = gen_adc_decks.deck("16 levels for adc_model", levels, "cosim")
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/netlist/rimsar_comparator.spice"):
            continue
        if line.startswith(".include $ROOT/netlist/rimsar_analog.spice"):
            continue
        body.append(line.replace("$ROOT/build/rimsar_sar_cosim.vvp", "./cosim.vvp"))
    deck = "\n".join([lines[0], includes(header, netlist, cells)] + body) + "\n"
    if "$ROOT" in deck:
        raise MeasurementError("the generator's deck names a project path that adc_model does not replace")
    return deck


# simulation

def run_ngspice(folder, name, text):
    """Write and run one deck in batch mode; any error voids the run."""
    return run_deck(folder, name, text, "adc_model")[0]


def run_side_by_side(folder, decks, jobs=JOBS):
    """Run (name, text) decks, jobs of them at a time; the first error voids the run once
    every started deck has ended."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_ngspice, folder, name, text) for name, text in decks]
        wait(futures)
    for future in futures:
        future.result()


# readers

def positive(name, value):
    if not value > 0:
        raise MeasurementError(f"{name} must be positive: {value}")
    return value


def read_assignments(path):
    """Values of 'name = number' lines, which ngspice's print writes with every digit
    that numdgt asks for; any other line but a comment fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not 'name = number'")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    return values


def read_dac_caps(path):
    """Each bit's capacitance to its top plate on both sides, the top plates' totals and
    the kit's cap_mim_m3_1 parameters, from the DAC run's table."""
    rows = read_assignments(path)
    names = ([f"cap_{side}{bit}" for side in "pn" for bit in CAP_BITS]
             + ["total_p", "total_n", "sw_mm_cmim", "sw_cap_mim_ca"])
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasurementError(f"{path}: no value for " + ", ".join(missing))
    values = {name: positive(name, rows[name]) for name in names}
    caps = {side: {bit: values[f"cap_{side}{bit}"] for bit in CAP_BITS} for side in "pn"}
    for side in "pn":
        if sum(caps[side].values()) >= values[f"total_{side}"]:
            raise MeasurementError(f"{path}: the {side} array exceeds its top plate's total")
    return caps["p"], caps["n"], values["total_p"], values["total_n"], values


def unit_sigma(values, caps_p, caps_n):
    """Relative sigma of one unit: sw_mm_cmim / sqrt(area), with the unit's area from its
    capacitance over sw_cap_mim_ca."""
    unit = np.mean([caps_p[1], caps_p[DUMMY], caps_n[1], caps_n[DUMMY]])
    return values["sw_mm_cmim"] / np.sqrt(unit / values["sw_cap_mim_ca"])


def read_comparator(path):
    """Drop, gain and the mean C_P of the window from the comparator run's table."""
    rows = read_named(path)
    for name in ("window_s", "gain", "drop_v"):
        if name not in rows:
            raise MeasurementError(f"{path}: no value for {name}")
    slices = [rows[name][0] for name in rows if name.startswith("c_p_")]
    if len(slices) < 2:
        raise MeasurementError(f"{path}: C_P at fewer than two points of the window")
    return {"window_s": positive("window_s", rows["window_s"][0]),
            "gain": positive("gain", rows["gain"][0]),
            "drop_v": positive("drop_v", rows["drop_v"][0]),
            "c_p": positive("c_p", float(np.mean(slices))),
            "c_p_slices": slices}


def tracking_error(waves, copy):
    """Differential error across the capacitors of one copy through the run, in volts."""
    names = copy_columns(copy)
    errors = []
    for index in range(len(waves["time"])):
        sample = {name: waves[name][index] for name in names[1:]}
        errors.append(copy_errors(sample, copy, lsb=1.0)[1])
    return np.array(waves["time"]), np.array(errors)


def fitted_tau(times, errors, start_s, high=FIT_FROM, low=FIT_TO):
    """Time constant of the error's decay from high to low times its largest value after
    start_s, from the two instants at which it first falls below each."""
    after = times >= start_s
    times, magnitude = times[after], np.abs(errors[after])
    if times.size < 3:
        raise MeasurementError("no tracking samples after smp closes")
    peak = magnitude.max()
    if peak <= 0:
        raise MeasurementError("the tracking error is zero from the start")
    top = int(np.argmax(magnitude))
    crossings = []
    for share in (high, low):
        below = np.nonzero(magnitude[top:] <= share * peak)[0]
        if below.size == 0:
            raise MeasurementError(f"the tracking error never falls to {share:g} of its start")
        crossings.append(top + int(below[0]))
    first, second = crossings
    if second <= first or magnitude[second] <= 0:
        raise MeasurementError("the tracking error does not decay between the fit points")
    return float((times[second] - times[first]) / np.log(magnitude[first] / magnitude[second]))


def copy_waves(folder, prefix, copy):
    """A copy's written vectors, named as copy_columns names them."""
    name = f"{prefix}{copy}.txt"
    waves = read_waves(Path(folder) / name)
    renamed = {column.replace(".xana.", "."): values for column, values in waves.items()}
    missing = [column for column in copy_columns(copy) if column not in renamed]
    if missing:
        raise MeasurementError(f"{name} lacks " + ", ".join(missing[:3]))
    return renamed


def read_tracking(folder, copies=len(TRACK_COPIES)):
    """Each copy's time constant; the model takes the largest."""
    taus = []
    for copy in range(1, copies + 1):
        times, errors = tracking_error(copy_waves(folder, "copy", copy), copy)
        taus.append(fitted_tau(times, errors, SMP_CLOSE_NS * 1e-9 + 0.5e-9))
    return taus


def read_input_side(path, levels=PATH_LEVELS_V):
    """Each side's input lag tau_in(x) at the path deck's levels."""
    rows = read_assignments(path)
    taus = {}
    for side in ("p", "n"):
        names = [f"tau_{side}{index}" for index in range(len(levels))]
        missing = [name for name in names if name not in rows]
        if missing:
            raise MeasurementError(f"{path}: no value for " + ", ".join(missing[:3]))
        taus[side] = tuple(positive(name, rows[name]) for name in names)
    return taus


def read_top_switch(path, side):
    """The top switch's current from the top plate into vrefp against the top plate's
    deviation from vrefp, from the DC sweep of the top plate's source."""
    waves = read_waves(path)
    current_name = f"i(vt{side})"
    sweep = [name for name in waves if name != current_name]
    if current_name not in waves or len(sweep) != 1:
        raise MeasurementError(f"{path}: not a sweep and {current_name}")
    deviation = np.array(waves[sweep[0]]) - 1.0
    current = -np.array(waves[current_name])
    span = (deviation[0], deviation[-1])
    if abs(span[0] + TOP_SWEEP_V) > 1e-6 or abs(span[1] - TOP_SWEEP_V) > 1e-6:
        raise MeasurementError(f"{path}: the sweep runs from {span[0]:+.4f} to {span[1]:+.4f} V "
                               f"about vrefp, not +-{TOP_SWEEP_V:g} V")
    if np.any(np.diff(deviation) <= 0) or np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{path}: the top switch's current does not rise with the top plate")
    return tuple(deviation), tuple(current)


def read_path(folder, caps_p, caps_n):
    """Both sides of the input path: the input side's lags, the top switches' sweeps and
    each array's capacitance from the DAC run."""
    taus = read_input_side(Path(folder) / "path_input.txt")
    sides = []
    for side, caps in (("p", caps_p), ("n", caps_n)):
        top_v, top_a = read_top_switch(Path(folder) / f"path_top_{side}.txt", side)
        try:
            sides.append(InputPath(PATH_LEVELS_V, taus[side], top_v, top_a, sum(caps.values())))
        except ValueError as error:
            raise MeasurementError(f"input path, side {side}: {error}") from None
    return tuple(sides)


def sampled_across(folder, prefix, copy, instant_s=TOP_OPEN_NS * 1e-9):
    """The source and the differential voltage across the capacitors when top opens."""
    waves = copy_waves(folder, prefix, copy)
    sample = {name: value_at(waves["time"], waves[name], instant_s) for name in copy_columns(copy)[1:]}
    source, error, _ = copy_errors(sample, copy, lsb=1.0)
    return source, source + error


def read_sine(folder, samples=SINE_SAMPLES):
    """Each sample's source and voltage across the capacitors when top opens."""
    rows = []
    for sample in range(samples):
        source, across = sampled_across(folder, "sine", sample + 1)
        expected = gen_adc_decks.sine_sample_v(sample, SINE_CYCLES)
        if abs(source - expected) > SOURCE_TOLERANCE_V:
            raise MeasurementError(f"sine{sample + 1}.txt: the source is {source:.6f} V when top "
                                   f"opens, not sample {sample}'s {expected:.6f} V")
        rows.append({"sample": sample, "source_v": source, "transistors_v": across})
    return rows


def sampled_error_lsb(transistors_v, model_v, lsb=LSB_V):
    """Largest |V_transistors - V_model| over the samples, in LSB."""
    if len(transistors_v) != len(model_v) or not len(model_v):
        raise MeasurementError(f"{len(transistors_v)} transistor samples but {len(model_v)} model samples")
    return worst([(real - model) / lsb for real, model in zip(transistors_v, model_v)])


def compare_sampled(parameters, rows, seed=SEED):
    """The model's voltage across the capacitors for each sample of the project's sine, from
    the plates of the ideal code of the sample before, as on the transistors."""
    if [row["sample"] for row in rows] != list(range(SINE_SAMPLES)):
        raise MeasurementError(f"the sine rows are not samples 0 to {SINE_SAMPLES - 1} in order")
    previous = [ideal_sine_code(sample - 1) for sample in range(SINE_SAMPLES)]
    converter = Converter(parameters, seed, PATH_SOURCES)
    model = converter.sampled_sine(SINE_SAMPLES, SINE_CYCLES / SINE_SAMPLES * RATE_HZ,
                                   gen_adc_decks.sine_amplitude_v(), 0.0, previous)
    for row, value in zip(rows, model):
        row["model_v"] = float(value)
        row["difference_lsb"] = (row["transistors_v"] - row["model_v"]) / LSB_V
    return sampled_error_lsb([row["transistors_v"] for row in rows], [row["model_v"] for row in rows])


def read_codes(path):
    rows = read_table(path, 2)
    codes = [row[1] for row in rows]
    if any(code != int(code) or not 0 <= code < 1 << BITS for code in codes):
        raise MeasurementError(f"{path}: a code that is not a {BITS}-bit code")
    return [row[0] for row in rows], [int(code) for code in codes]


# model

def convert_sine(parameters, seed, cycles, samples=SAMPLES, sources=SOURCES, level_dbfs=LEVEL_DBFS):
    """Codes of a coherent sine of cycles in samples, converted at the rate."""
    check_coherent(samples, cycles)
    return Converter(parameters, seed, sources).convert_sine(samples, cycles / samples * RATE_HZ,
                                                             sine_amplitude_v(level_dbfs))


def model_figures(parameters, seed=SEED):
    """SNDR, spectrum, static DNL and INL, and each source's share of the noise."""
    converter = Converter(parameters, seed)
    codes = convert_sine(parameters, seed, CYCLES)
    dnl, inl = dnl_inl_lsb(converter.transitions_v())
    frequency, power = spectrum_dbfs(codes)
    figures = {"sndr_db": sndr_db(codes, CYCLES), "dnl": dnl, "inl": inl,
               "frequency": frequency, "power_dbfs": np.maximum(power, -300.0),
               "converter": converter}

    # share each source's noise, each alone on top of quantization
    alone = {"quantization": noise_power_lsb2(convert_sine(parameters, seed, CYCLES, sources=()), CYCLES)}
    for source in SOURCES:
        with_source = convert_sine(parameters, seed, CYCLES, sources=(source,))
        alone[source] = noise_power_lsb2(with_source, CYCLES) - alone["quantization"]
    figures["noise_lsb2"] = noise_power_lsb2(codes, CYCLES)
    figures["alone_lsb2"] = alone
    return figures


def sweep_cycles(fractions=SWEEP_FRACTIONS, samples=SAMPLES):
    """The prime number of cycles nearest below each fraction of the rate, below half."""
    return [prime_below(min(fraction * samples, samples / 2 - 1)) for fraction in fractions]


def frequency_sweep(parameters, seed=SEED):
    """SNDR, ENOB and THD of the sine at each frequency of the sweep, every source."""
    rows = []
    for cycles in sweep_cycles():
        codes = convert_sine(parameters, seed, cycles)
        sndr = sndr_db(codes, cycles)
        rows.append({"cycles": cycles, "frequency_per_rate": cycles / SAMPLES, "sndr_db": sndr,
                     "enob_bits": enob_bits(sndr), "thd_db": thd_db(codes, cycles)})
    return rows


def sine64_sndr_db(parameters, seed=SEED):
    """SNDR of the project's 64-sample sine, with the transistors' conditions: no mismatch,
    offset or noise."""
    codes = convert_sine(parameters, seed, SINE_CYCLES, SINE_SAMPLES, PATH_SOURCES,
                         gen_adc_decks.SINE_DBFS)
    return sndr_db(codes, SINE_CYCLES)


def build_parameters(dac, comparator, taus, sides, temp_c):
    caps_p, caps_n, total_p, total_n, values = dac
    return Parameters(caps_p=caps_p, caps_n=caps_n, total_p=total_p, total_n=total_n,
                      drop_v=comparator["drop_v"], c_p=comparator["c_p"],
                      gain=comparator["gain"], tau_s=max(taus), window_s=TRACK_WINDOW_S,
                      temp_c=temp_c, offset_sigma_v=OFFSET_SIGMA_V,
                      unit_sigma=unit_sigma(values, caps_p, caps_n),
                      noise_excess=COMPARATOR_NOISE_EXCESS, path_p=sides[0], path_n=sides[1])


def compare_levels(parameters, levels, transistor_codes, seed=SEED):
    """Model codes of the levels with the transistors' conditions: no mismatch drawn."""
    model_codes = Converter(parameters, seed, LEVEL_SOURCES).convert(np.array(levels))
    rows = [{"level_v": level, "transistors": int(real), "model": int(model),
             "agree": abs(int(real) - int(model)) <= 1}
            for level, real, model in zip(levels, transistor_codes, model_codes)]
    return rows


# report

def print_parameters(corner, parameters, dac, comparator, taus):
    caps_p, caps_n, total_p, total_n, values = dac
    print(f"DAC run at {corner} (schematic array, extracted comparator as load):")
    unit_p, unit_n = caps_p[DUMMY], caps_n[DUMMY]
    print("  bit    units_p   C_p (fF)  weight_p    units_n   C_n (fF)  weight_n")
    for bit in CAP_BITS:
        print(f"  {bit:3d}  {caps_p[bit] / unit_p:9.3f}  {caps_p[bit] * 1e15:9.3f}  {caps_p[bit] / total_p:.6f}"
              f"  {caps_n[bit] / unit_n:9.3f}  {caps_n[bit] * 1e15:9.3f}  {caps_n[bit] / total_n:.6f}")
    print("  units are counted in the dummy's capacitance")
    for side, caps, total in (("p", caps_p, total_p), ("n", caps_n, total_n)):
        array = sum(caps.values())
        print(f"  top plate {side}: total {total * 1e12:.4f} pF, array {array * 1e12:.4f} pF, "
              f"parasitic {(total - array) * 1e15:.1f} fF")
    print(f"  kit cap_mim_m3_1: sw_mm_cmim {values['sw_mm_cmim']:.4g}, sw_cap_mim_ca "
          f"{values['sw_cap_mim_ca'] * 1e15:.4g} fF/um2, unit sigma {parameters.unit_sigma * 100:.3f} %")
    print(f"comparator run at {corner} (extracted): drop {comparator['drop_v']:.4f} V, gain "
          f"{comparator['gain']:.3f}, C_P {comparator['c_p'] * 1e15:.2f} fF (mean of "
          f"{len(comparator['c_p_slices'])} points), window {comparator['window_s'] * 1e9:.3f} ns")
    print(f"input-path run at {corner} (schematic): time constants "
          + ", ".join(f"{tau * 1e9:.2f}" for tau in taus)
          + f" ns, model takes {parameters.tau_s * 1e9:.2f} ns over a {TRACK_WINDOW_S * 1e9:.2f} ns window")


def print_path(corner, parameters):
    print(f"input path at {corner} (schematic), each side: lag of the input side tau_in with "
          "the top plate held at vrefp, R_in = tau_in / C")
    print("  level_v  tau_in_p_ns  tau_in_n_ns  r_in_p_ohm  r_in_n_ohm")
    for level in PATH_REPORT_LEVELS_V:
        ohms = [path.input_ohms(level) for path in (parameters.path_p, parameters.path_n)]
        print(f"  {level:7.2f}  {ohms[0] * parameters.path_p.capacitance_f * 1e9:11.4f}  "
              f"{ohms[1] * parameters.path_n.capacitance_f * 1e9:11.4f}  {ohms[0]:10.1f}  {ohms[1]:10.1f}")
    print(f"input path at {corner} (schematic): top plate's deviation from vrefp against the top "
          "switch's current, DC sweep")
    print("  current_ua  top_p_mv  top_n_mv")
    for current in PATH_REPORT_CURRENTS_A:
        deviations = [np.interp(current, path.top_a, path.top_v) for path in (parameters.path_p, parameters.path_n)]
        print(f"  {current * 1e6:+10.1f}  {deviations[0] * 1e3:+8.3f}  {deviations[1] * 1e3:+8.3f}")
    print(f"  array capacitance {parameters.path_p.capacitance_f * 1e12:.4f} pF (p), "
          f"{parameters.path_n.capacitance_f * 1e12:.4f} pF (n)")


def print_sampled(corner, rows, error):
    print(f"input path at {corner}: voltage across the capacitors when top opens, transistors (schematic) "
          f"against the model, {SINE_SAMPLES} samples of the {gen_adc_decks.SINE_DBFS} dBFS sine at "
          f"{SINE_CYCLES} cycles, bits from the ideal code of the sample before")
    print("  sample  source_mv  transistors_mv  model_mv  difference_lsb")
    for row in rows:
        print(f"  {row['sample']:6d}  {row['source_v'] * 1e3:+9.3f}  {row['transistors_v'] * 1e3:+14.3f}  "
              f"{row['model_v'] * 1e3:+8.3f}  {row['difference_lsb']:+14.4f}")
    worst_row = max(rows, key=lambda row: abs(row["difference_lsb"]))
    print(f"sampled_error_lsb = {error:.4f} LSB, model against transistors at {corner}, worst at sample "
          f"{worst_row['sample']}")


def print_sweep(corner, rows, sine64):
    print(f"model at {corner}: SNDR against input frequency, {LEVEL_DBFS} dBFS, {SAMPLES} samples, "
          f"seed {SEED}, every source")
    print("  f/fs     cycles  sndr_db  enob_bits  thd_db")
    for row in rows:
        print(f"  {row['frequency_per_rate']:.4f}  {row['cycles']:6d}  {row['sndr_db']:7.2f}  "
              f"{row['enob_bits']:9.3f}  {row['thd_db']:6.1f}")
    print(f"sine64_sndr_db = {sine64:.3f} dB, model at {corner}: the {SINE_SAMPLES}-sample sine of "
          f"{SINE_CYCLES} cycles at {gen_adc_decks.SINE_DBFS} dBFS, capacitor weights, settling and "
          "tracking only, as on the transistors")


def report(corner, parameters, figures, spread):
    converter = figures["converter"]
    print(f"model at {corner}: attenuation {converter.attenuation:.5f}, comparator noise "
          f"{converter.noise_v * 1e3:.4f} mV rms (eq. 14 output "
          f"{np.sqrt(preamp_output_variance_eq14(parameters.drop_v, parameters.c_p)) * 1e3:.3f} mV rms, "
          f"at the comparator inputs {preamp_input_sigma_v(parameters.drop_v, parameters.c_p, parameters.gain) * 1e3:.4f} mV rms, "
          f"times {parameters.noise_excess:g} for the comparator's excess), "
          f"kT/C {converter.ktc_v * 1e3:.4f} mV rms, quantization {quantization_sigma_v() * 1e3:.4f} mV rms, "
          f"settling {np.exp(-parameters.window_s / parameters.tau_s):.3g} of the step, "
          f"offset {converter.offset_v * 1e3:+.3f} mV (seed {SEED}), all referred to the input")
    print(f"model at {corner}: SNDR of a {LEVEL_DBFS} dBFS sine, {SAMPLES} samples, {CYCLES} cycles, "
          f"seed {SEED}, DC bin left out")
    print(f"sndr_db = {figures['sndr_db']:.3f} dB, model at {corner}")
    print(f"model at {corner}: SNDR over seeds {SPREAD_SEEDS.start} to {SPREAD_SEEDS.stop - 1}: "
          + " ".join(f"{value:.3f}" for value in spread)
          + f" dB, spread {max(spread) - min(spread):.3f} dB")
    dnl, inl = figures["dnl"], figures["inl"]
    print(f"model at {corner}: static DNL and INL from the DAC run's capacitor weights, "
          f"mismatch drawn for seed {SEED}, end-point line")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f} LSB, model at {corner}")
    print(f"inl_lsb = {np.abs(inl).max():.4f} LSB, model at {corner}")
    print(f"model at {corner}: worst DNL at code {int(np.argmax(np.abs(dnl))) + 1}, worst INL at "
          f"transition {int(np.argmax(np.abs(inl))) + 1}")
    alone = figures["alone_lsb2"]
    total = sum(max(value, 0.0) for value in alone.values())
    print(f"model at {corner}: noise of the sine by source, each alone on top of quantization "
          f"(LSB^2, share of their sum {total:.4f}; the full record has {figures['noise_lsb2']:.4f})")
    for source, value in alone.items():
        share = max(value, 0.0) / total * 100
        print(f"  {SHARE_NAMES[source]:22s} {value:9.5f}  {share:6.2f} %")
    for source, value in alone.items():
        print(f"share_{source}_pct = {max(value, 0.0) / total * 100:.3f} %, model at {corner}")


def parameters_entry(parameters):
    """The model's parameters as the record keeps them, capacitances keyed by bit."""
    entry = {name: getattr(parameters, name) for name in PARAMETER_NAMES}
    for name in ("caps_p", "caps_n"):
        entry[name] = {str(bit): value for bit, value in entry[name].items()}
    entry["offset_sigma_source"] = OFFSET_SIGMA_SOURCE
    entry["noise_excess_source"] = COMPARATOR_NOISE_SOURCE
    entry["path"] = None
    if parameters.path_p is not None:
        entry["path"] = {side: {name: getattr(path, name) for name in PATH_NAMES}
                         for side, path in (("p", parameters.path_p), ("n", parameters.path_n))}
    return entry


def record(folder, corner, parameters, dac, comparator, taus, sampled, figures, spread, levels):
    values = dac[4]
    data = {
        "source": "model, parameters from the block runs of adc_model at this corner",
        "corner": corner,
        "blocks": {
            "dac": {"sw_mm_cmim": values["sw_mm_cmim"], "sw_cap_mim_ca": values["sw_cap_mim_ca"]},
            "comparator": dict(comparator),
            "input_path": {"tau_s": taus, "sine": sampled["sine"],
                           "sampled_error_lsb": sampled["sampled_error_lsb"]},
        },
        "parameters": parameters_entry(parameters),
        "sine": {"samples": SAMPLES, "cycles": CYCLES, "level_dbfs": LEVEL_DBFS, "seed": SEED},
        "sndr_db": figures["sndr_db"],
        "sndr_spread_db": {str(seed): value for seed, value in zip(SPREAD_SEEDS, spread)},
        "spectrum": {"frequency_per_rate": figures["frequency"].tolist(),
                     "power_dbfs": figures["power_dbfs"].tolist()},
        "dnl_lsb": figures["dnl"].tolist(),
        "inl_lsb": figures["inl"].tolist(),
        "noise_alone_lsb2": figures["alone_lsb2"],
        "noise_lsb2": figures["noise_lsb2"],
        "sndr_vs_frequency": figures["sweep"],
        "sine64_sndr_db": figures["sine64_sndr_db"],
        "levels": levels,
    }
    path = Path(folder) / RECORD
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"adc_model: wrote {path}")


def read_record(path):
    """A record that adc_model wrote, checked for what the long records and plots use."""
    path = Path(path)
    data = read_json(path)
    missing = [key for key in ("corner", "parameters", "sndr_db", "spectrum", "dnl_lsb", "inl_lsb",
                               "sndr_vs_frequency") if key not in data]
    if missing:
        raise MeasurementError(f"{path}: no " + ", ".join(missing))
    spectrum = data["spectrum"]
    try:
        frequency = np.asarray(spectrum["frequency_per_rate"], dtype=float)
        power = np.asarray(spectrum["power_dbfs"], dtype=float)
        dnl = np.asarray(data["dnl_lsb"], dtype=float)
        inl = np.asarray(data["inl_lsb"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: the spectrum, DNL or INL is not a list of numbers") from None
    if frequency.size < 8 or frequency.shape != power.shape:
        raise MeasurementError(f"{path}: the spectrum's columns differ or are too short")
    if dnl.size != (1 << BITS) - 2 or inl.size != (1 << BITS) - 1:
        raise MeasurementError(f"{path}: DNL or INL does not cover every code")
    for name, values in (("spectrum", frequency), ("spectrum", power), ("DNL", dnl), ("INL", inl)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: {name} holds a value that is not finite")
    data["arrays"] = {"frequency": frequency, "power_dbfs": power, "dnl": dnl, "inl": inl}
    data["arrays"]["sweep"] = read_sweep(data["sndr_vs_frequency"], path)
    data["model_parameters"] = parameters_from_record(data["parameters"], path)
    return data


def read_sweep(rows, path="record"):
    """Frequency over the rate and SNDR of each row of a record's sweep, in rising frequency."""
    try:
        pairs = [(float(row["frequency_per_rate"]), float(row["sndr_db"])) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: the SNDR sweep is not rows of frequency_per_rate and sndr_db") from None
    if len(pairs) < 2:
        raise MeasurementError(f"{path}: the SNDR sweep holds fewer than two frequencies")
    frequency, sndr = (np.array(column) for column in zip(*pairs))
    if not (np.all(np.isfinite(sndr)) and np.all(np.diff(frequency) > 0)
            and 0 < frequency[0] and frequency[-1] <= 0.5):
        raise MeasurementError(f"{path}: the SNDR sweep's frequencies do not rise within the first "
                               "Nyquist zone, or an SNDR is not finite")
    return frequency, sndr


def parameters_from_record(entry, path="record"):
    """The model's parameters back from a record's entry."""
    missing = [name for name in PARAMETER_NAMES if name not in entry]
    if missing:
        raise MeasurementError(f"{path}: parameters lack " + ", ".join(missing))
    values = {}
    try:
        for name in PARAMETER_NAMES:
            if name in ("caps_p", "caps_n"):
                caps = {int(bit): float(value) for bit, value in entry[name].items()}
                if sorted(caps) != sorted(CAP_BITS):
                    raise MeasurementError(f"{path}: {name} does not hold bits 9 to 0")
                values[name] = {bit: positive(name, value) for bit, value in caps.items()}
            else:
                values[name] = float(entry[name])
    except (TypeError, ValueError, AttributeError):
        raise MeasurementError(f"{path}: a parameter is not a number") from None
    for name, value in values.items():
        if name not in ("caps_p", "caps_n", "temp_c") and not (np.isfinite(value) and value >= 0):
            raise MeasurementError(f"{path}: parameter {name} is {value}")
    if "path" not in entry:
        raise MeasurementError(f"{path}: parameters lack the input path")
    values["path_p"], values["path_n"] = path_from_record(entry["path"], path)
    return Parameters(**values)


def path_from_record(entry, path="record"):
    """Both sides of the input path back from a record, or None twice where it has none."""
    if entry is None:
        return None, None
    try:
        return tuple(InputPath(**{name: (float(entry[side][name]) if name == "capacitance_f"
                                         else tuple(float(value) for value in entry[side][name]))
                                  for name in PATH_NAMES})
                     for side in ("p", "n"))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: the input path is not levels, lags, a top-switch sweep "
                               f"and a capacitance: {error}") from None


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", choices=("auto", "yes", "no"), default="auto",
                        help="run the 16 levels on the transistors (auto: at tt only)")
    args = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    cells = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / ".spiceinit").write_text(SPICEINIT)
    run_levels = args.levels == "yes" or (args.levels == "auto" and corner == "tt")
    if run_levels and not (ROOT / "build/rimsar_sar_cosim.vvp").is_file():
        raise MeasurementError("build/rimsar_sar_cosim.vvp is missing: run make rtl")

    # run the blocks
    run_ngspice(folder, "dac", dac_deck(header, netlist))
    dac = read_dac_caps(folder / "dac_caps.txt")
    run_ngspice(folder, "comparator", comparator_deck(header, netlist, cells))
    comparator = read_comparator(folder / "comparator.txt")
    run_ngspice(folder, "tracking", tracking_deck(header, netlist))
    taus = read_tracking(folder)

    # run the input path's parts and the path through the sine, JOBS decks at a time
    run_side_by_side(folder, [("path", path_deck(header, netlist))] + sine_decks(header, netlist))
    sides = read_path(folder, dac[0], dac[1])
    parameters = build_parameters(dac, comparator, taus, sides, float(env["SIGNOFF_TEMP"]))
    print_parameters(corner, parameters, dac, comparator, taus)
    print_path(corner, parameters)

    # compare the sampled sine
    sine = read_sine(folder)
    error = compare_sampled(parameters, sine)
    print_sampled(corner, sine, error)
    sampled = {"sine": sine, "sampled_error_lsb": error}

    # run the model
    figures = model_figures(parameters)
    spread = [sndr_db(convert_sine(parameters, seed, CYCLES), CYCLES) for seed in SPREAD_SEEDS]
    report(corner, parameters, figures, spread)
    figures["sweep"] = frequency_sweep(parameters)
    figures["sine64_sndr_db"] = sine64_sndr_db(parameters)
    print_sweep(corner, figures["sweep"], figures["sine64_sndr_db"])

    # convert the 16 levels on the transistors and in the model
    levels = []
    if run_levels:
        level_v = [gen_adc_decks.centre_v(code) for code in LEVEL_CODES]
        link = folder / "cosim.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(ROOT / "build/rimsar_sar_cosim.vvp")
        run_ngspice(folder, "levels", levels_deck(header, netlist, cells, level_v))
        read_v, transistor_codes = read_codes(folder / "codes.txt")
        if len(read_v) != len(level_v) or any(abs(a - b) > 1e-6 for a, b in zip(read_v, level_v)):
            raise MeasurementError("codes.txt does not hold the 16 levels in order")
        levels = compare_levels(parameters, level_v, transistor_codes)
        print(f"16 levels at {corner}: transistors (extracted comparator, co-simulated logic) "
              "against the model (no mismatch drawn, as on the transistors)")
        print("  level_mv  transistors  model  agree")
        for row in levels:
            print(f"  {row['level_v'] * 1e3:9.3f}  {row['transistors']:11d}  {row['model']:5d}  "
                  f"{'yes' if row['agree'] else 'NO'}")
        print(f"agreeing_levels = {sum(row['agree'] for row in levels)} of {len(levels)}, "
              "model against transistors")

    record(folder, corner, parameters, dac, comparator, taus, sampled, figures, spread, levels)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"adc_model: {error}", file=sys.stderr)
        sys.exit(1)
