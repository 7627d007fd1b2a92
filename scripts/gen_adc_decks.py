#!/usr/bin/env python3
"""rimsar whole-converter deck generator"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import CODES, LSB_V  # noqa: E402

PERIOD_NS = 62.5
FIRST_EDGE_NS = 20.0
START_NS = FIRST_EDGE_NS + PERIOD_NS  # rising 0 of the first conversion
RESET_NS = START_NS + 7.5
CONVERSION_NS = 16 * PERIOD_NS
RAMP_NS = 20.0
CHANGE_NS = 500.0  # inputs move in the bit cycles of the conversion before theirs
READ_NS = 100.0  # data is read this long after the rising edge that loads it
COMMON_V = 0.5

BITS = range(9, 0, -1)
CONTROLS = (["smp", "top", "vc", "cmp_en"] + [f"bs{bit}" for bit in BITS]
            + [f"up{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS])
DATA = [f"data{bit}" for bit in range(9, -1, -1)]

# The routed netlist lists its ports in this order, which scripts/flow_netlist.py checks.
LOGIC_PORTS = ([f"bs[{bit}]" for bit in range(1, 10)] + ["clk", "cmp_en"]
               + [f"data[{bit}]" for bit in range(10)] + [f"dn[{bit}]" for bit in range(1, 10)]
               + ["q", "qb", "rst_n", "smp", "top"] + [f"up[{bit}]" for bit in range(1, 10)]
               + ["valid", "vc", "VSS", "VDD"])
SR_NODES = {"q": "q_a", "qb": "qb_a"}

# Input pins that the routed logic hangs on the SR outputs, with their capacitance
# in the tt Liberty. scripts/flow_netlist.py checks the cells against the netlist.
SR_LOADS = {"q": ("sky130_fd_sc_hd__clkdlybuf4s15_1", "A", 2.199), "qb": None}
SR_WIRE_FF = 2.0


# coherent sine of adc_sine and of the model's input-path run
# Sample k is taken where top opens, at rising 4 of conversion k; with 31 cycles in 64
# samples the input sits at 0.484 of the sampling rate.
SINE_SAMPLES = 64
SINE_DBFS = -0.5
SINE_CYCLES = {"nyquist": 31, "low": 7}
SAMPLE_NS = 4 * PERIOD_NS


def sine_amplitude_v(level_dbfs=SINE_DBFS):
    """Differential amplitude, level_dbfs below a full-scale sine of 2 Vpp."""
    return CODES * LSB_V / 2 * 10 ** (level_dbfs / 20)


def sine_sample_v(index, cycles, samples=SINE_SAMPLES, level_dbfs=SINE_DBFS):
    """Differential input at the sampling instant of sample index."""
    return sine_amplitude_v(level_dbfs) * math.sin(2 * math.pi * cycles * index / samples)


def centre_v(code):
    return (code - (CODES / 2 - 0.5)) * LSB_V


def transition_v(code, offset_lsb):
    return (code - CODES / 2 + offset_lsb) * LSB_V


def sixteen_levels():
    """Code centres over 95% of full scale."""
    spacing = 0.95 * CODES / 15
    codes = [round(CODES / 2 - 0.5 + (index - 7.5) * spacing) for index in range(16)]
    return [centre_v(code) for code in codes]


def corner_levels():
    """Coarse levels with one input in 0.65 to 0.95 V, then half-LSB steps across three transitions.

    The steps span codes 508 to 515, because a dead bit 1 merges codes within each aligned group
    of four, and 510 to 513 straddle two such groups without holding either whole.
    Codes 2 and 1021 put one top plate within a few LSB of 1.5 V, where the top switch leaks most.
    A quarter LSB either side of the 24/25 and 999/1000 transitions, the last decision is made with
    one array on vrefp and the other on vss, where the comparator's kick turns differential.
    """
    levels = [centre_v(code) for code in (60, 300, 620, 820, 960)]
    levels += [(offset / 4) * LSB_V for offset in range(-15, 16, 2)]
    for code in (256, 768):
        levels += [transition_v(code, offset) for offset in (-0.75, -0.25, 0.25, 0.75)]
    levels += [centre_v(code) for code in (2, 1021)]
    for code in (25, 1000):
        levels += [transition_v(code, offset) for offset in (-0.25, 0.25)]
    return levels


def pwl(values):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = START_NS + (index - 1) * CONVERSION_NS + CHANGE_NS
        points += [(change, values[index - 1]), (change + RAMP_NS, values[index])]
    return "pwl(" + " ".join(f"{time:g}n {value:.6f}" for time, value in points) + ")"


def wrap(words, prefix="+ "):
    return [prefix + " ".join(words[start:start + 10]) for start in range(0, len(words), 10)]


def supply_lines():
    return ["* supplies and references",
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vddd}",
            "vrefp_src vrefp_s 0 1.0",
            "rrefp vrefp_s vrefp 50",
            "vcm_src vcm_s 0 0.5",
            "rcm vcm_s vcm 50"]


def clock_lines():
    return ["* clock and reset",
            f"vclk clk_s 0 pulse(0 {{vddd}} {FIRST_EDGE_NS:g}n 0.2n 0.2n {PERIOD_NS / 2 - 0.2:g}n {PERIOD_NS:g}n)",
            "rclk clk_s clk 50",
            f"vrst rst_s 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + 0.2:g}n {{vddd}})",
            "rrst rst_s rst_n 50"]


def input_lines(levels):
    return ["* input levels",
            f"vinp_src vinp_s 0 {pwl([COMMON_V + level / 2 for level in levels])}",
            "rinp vinp_s vinp 100",
            f"vinn_src vinn_s 0 {pwl([COMMON_V - level / 2 for level in levels])}",
            "rinn vinn_s vinn 100"]


def converter_lines():
    return (["* converter", "xana vinp vinn vrefp vcm clk"] + wrap(CONTROLS)
            + ["+ q_a qb_a vdda 0 rimsar_analog",
               "",
               "* SR outputs to the logic's pins",
               f"cw_q q_a 0 {SR_WIRE_FF:g}f $ wire to the logic",
               f"cw_qb qb_a 0 {SR_WIRE_FF:g}f $ wire to the logic"])


def liberty_pin_lines():
    lines = ["* The bridges load nothing, so the pins of the routed logic are added from the tt Liberty."]
    for port, load in SR_LOADS.items():
        if load:
            cell, pin, cap_ff = load
            lines.append(f"cpin_{port} {SR_NODES[port]} 0 {cap_ff:g}f $ pin {pin} of {cell}")
        else:
            lines.append(f"* The routed logic connects {port} to no cell.")
    return lines


def cosim_lines():
    digital = [f"d{name}" for name in CONTROLS + DATA + ["valid"]]
    lines = ["* SAR logic",
             "* Bridges switch in 0.2 ns, because the XSPICE default of 1 ns hides the logic's own edges.",
             ".model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.2n fall_delay=0.2n",
             ".model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.2n t_fall=0.2n",
             '.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rimsar_sar_cosim.vvp"] delay=0',
             "ain [clk rst_n q_a qb_a] [dclk drst_n dq dqb] to_logic",
             "asar [dclk drst_n dq dqb]"]
    lines += wrap(["["] + digital + ["]", "sar"])
    lines.append("aout")
    lines += wrap(["["] + digital + ["]", "["] + CONTROLS + DATA + ["valid", "]", "from_logic"])
    return lines


def stop_ns(levels):
    return START_NS + len(levels) * CONVERSION_NS + READ_NS + 50


def read_times_ns(levels):
    """Instant at which each conversion's code is read."""
    return [START_NS + (index + 1) * CONVERSION_NS + READ_NS for index in range(len(levels))]


def code_lines(levels, table="codes.txt"):
    lines = ["* read each conversion's code",
             f"echo \"# level_v code\" > {table}"]
    for level, read in zip(levels, read_times_ns(levels)):
        terms = []
        for bit in range(9, -1, -1):
            lines.append(f"meas tran b{bit} find v(data{bit}) at={read:g}n")
            terms.append(f"(b{bit} gt 0.8)*{1 << bit}")
        lines.append("let code = " + " + ".join(terms))
        lines.append(f"echo \"{level:.7f} $&code\" >> {table}")
    return lines


def deck(title, levels, logic="cosim"):
    """Whole-converter deck with the logic co-simulated in Icarus."""
    if logic != "cosim":
        raise ValueError(f"logic {logic!r}: the converter decks co-simulate the logic")
    lines = [f"* rimsar whole converter, {title}",
             "* generated by scripts/gen_adc_decks.py, do not edit",
             ".include $ROOT/netlist/rimsar_comparator.spice",
             ".include $ROOT/netlist/rimsar_analog.spice",
             ""]
    lines += supply_lines() + [""] + clock_lines() + [""] + input_lines(levels) + [""]
    lines += converter_lines() + liberty_pin_lines() + [""] + cosim_lines()
    lines += ["",
              ".control",
              "save " + " ".join(f"v({name})" for name in DATA),
              f"tran 0.5n {stop_ns(levels):g}n",
              ""]
    lines += code_lines(levels)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    bench = Path(__file__).resolve().parent.parent / "bench"
    decks = {"adc_levels.sp": deck("16 levels", sixteen_levels(), "cosim"),
             "adc_corners.sp": deck("coarse and half-LSB levels", corner_levels(), "cosim")}
    for name, text in decks.items():
        (bench / name).write_text(text)
        print(f"wrote bench/{name}")


if __name__ == "__main__":
    main()
