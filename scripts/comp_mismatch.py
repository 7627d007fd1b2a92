"""rimsar comparator offset and decision time for one mismatch sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import MeasurementError, read_waves, value_at  # noqa: E402

RANGE_MV = 40.0
STEPS = 12
OVERDRIVE_MV = 0.5
PRIME_V = 0.5
PERIOD_NS = 62.5
HIGH_NS = 31.25
FIRST_EDGE_NS = 10.0
INPUT_LEAD_NS = 20.0
TOP_OPEN_NS = 2.0
TRIAL_STEP_NS = 3.0
SETTLE_BEFORE_EDGE_NS = 0.5

# primes and timed decisions, one a cycle
# Each timed level runs once after a 0.5 V comparison of its own polarity and once
# after one of the opposite polarity.
SEQUENCE = [
    ("prime", +1), ("timed", +1),
    ("prime", -1), ("timed", +1),
    ("prime", -1), ("timed", -1),
    ("prime", +1), ("timed", -1),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

DRIVER_OUTPUTS = (
    ["smp_g", "smp_gb", "top_g", "top_gb", "vc_g", "vc_gb"]
    + [f"{group}{bit}_{pol}" for group in ("bs", "up", "dn")
       for bit in range(9, 0, -1) for pol in ("g", "gb")]
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def bisect_offset(compare, low, high, steps):
    """Narrow [low, high] around the threshold of compare, which is true above it."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if compare(middle):
            high = middle
        else:
            low = middle
    return low, high


def parse_figures(text, names):
    """Read 'name = number' lines; every name must appear with a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not found:
            raise MeasurementError(f"no value for {name} in the ngspice output")
        value = float(found[-1])
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasurementError(f"{name} is not a finite number")
        values[name] = value
    return values


def crossing_time(times, values, level, start, rising=True, stop=None):
    """First time after start at which the waveform crosses level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if stop is not None and times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            instant = times[index - 1] + share * (times[index] - times[index - 1])
            if instant >= start and (stop is None or instant <= stop):
                return instant
    return None


def worst_case(cases):
    """The case with the longest decision time, from a list of dicts."""
    if not cases:
        raise MeasurementError("no timed decision to judge")
    return max(cases, key=lambda case: case["decision_s"])


def fit_line(points):
    """Least-squares slope and intercept of (x, y) points."""
    if len(points) < 2:
        raise MeasurementError("too few points for the input fit")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasurementError("the trial inputs do not differ")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def decision_cases(wave, edges, expected, vdd, vddd):
    """Decision time and preamp common mode of each timed cycle."""
    times = wave["time"]
    cases = []
    for cycle, (edge_nominal, sign) in enumerate(zip(edges, expected)):
        if sign is None:
            continue
        edge = crossing_time(times, wave["v(clk)"], vddd / 2, edge_nominal - 1e-9, True,
                             edge_nominal + 1e-9)
        if edge is None:
            raise MeasurementError(f"no clock edge near {edge_nominal * 1e9:.2f} ns")
        phase_end = edge + HIGH_NS * 1e-9
        out, other = ("v(q)", "v(qb)") if sign > 0 else ("v(qb)", "v(q)")
        node = "v(xcmp.xlat.lp)" if sign > 0 else "v(xcmp.xlat.ln)"
        end_out = value_at(times, wave[out], phase_end - 0.2e-9)
        end_other = value_at(times, wave[other], phase_end - 0.2e-9)
        fired = crossing_time(times, wave[node], vdd / 2, edge, True, phase_end)
        if end_out < vdd / 2 or end_other > vdd / 2 or fired is None:
            cases.append({"cycle": cycle, "decision_s": HIGH_NS * 1e-9, "cm_v": float("nan"),
                          "correct": False})
            continue
        # An SR output that already holds the answer does not move, so that decision is
        # timed at the latch node instead, where the SR latch would be set.
        toggled = value_at(times, wave[out], edge) < vdd / 2
        if toggled:
            done = crossing_time(times, wave[out], vdd / 2, edge, True, phase_end)
            if done is None:
                raise MeasurementError(f"cycle {cycle}: the SR output never crossed")
        else:
            done = fired
        common_mode = 0.5 * (value_at(times, wave["v(xcmp.dip)"], fired)
                             + value_at(times, wave["v(xcmp.din)"], fired))
        cases.append({"cycle": cycle, "decision_s": done - edge, "cm_v": common_mode,
                      "correct": True, "toggled": toggled})
    return cases


def pwl(points):
    """An ngspice vector of time-value pairs."""
    return "[ " + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + " ]"


def input_waveforms(levels, vcm, lead_ns):
    """Bottom-plate PWLs that put each differential level on its own cycle."""
    positive = [(0.0, vcm), ((TRIAL_STEP_NS) * 1e-9, vcm)]
    negative = [(0.0, vcm), ((TRIAL_STEP_NS) * 1e-9, vcm)]
    for cycle, level in enumerate(levels):
        change = max(TRIAL_STEP_NS, FIRST_EDGE_NS + cycle * PERIOD_NS - lead_ns) * 1e-9
        if cycle:
            positive.append((change, positive[-1][1]))
            negative.append((change, negative[-1][1]))
        positive.append((change + 0.2e-9, vcm + level / 2))
        negative.append((change + 0.2e-9, vcm - level / 2))
    return pwl(positive), pwl(negative)


def driver_instance():
    """rimsar_drivers with every control but the clock gate's tied low."""
    nodes = ["0", "0", "0", "cmp_en"] + ["0"] * 27 + ["clk"]
    nodes += [f"nc_{name}" for name in DRIVER_OUTPUTS] + ["cmp_clk", "cmp_clkb", "vdda", "0"]
    lines, line = [], "xdrv"
    for node in nodes:
        if len(line) + len(node) > 88:
            lines.append(line)
            line = "+"
        line += " " + node
    lines.append(line + " rimsar_drivers")
    return "\n".join(lines)


def write_deck(folder, header, netlist, root, cells):
    """The bench deck: comparator on DAC-sized inputs, clocked through the drivers."""
    deck = f"""* rimsar comparator offset and decision time
.include {header}
.include {netlist}
.include {root}/netlist/rimsar_comparator.spice
.include {cells}

* supplies and reference
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50

* top-plate switches to vrefp, open before the first comparison
vtop top_s 0 pwl(0 {{vdd}} {TOP_OPEN_NS}n {{vdd}} {TOP_OPEN_NS + 0.2}n 0)
rtop top_s top_g 50
vtopb topb_s 0 pwl(0 0 {TOP_OPEN_NS}n 0 {TOP_OPEN_NS + 0.2}n {{vdd}})
rtopb topb_s top_gb 50
xtop_np inp top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_pp inp top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_nn inn top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_pn inn top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs, each the top plate of one DAC side driven from its bottom plates
vip_src vip_s 0 pwl(0 0.5 1n 0.5)
rip vip_s vip_b 100
xdac_p inp vip_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
vin_src vin_s 0 pwl(0 0.5 1n 0.5)
rin vin_s vin_b 100
xdac_n inn vin_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512

* clock through the drivers' clock gate
vclk clk_s 0 pulse(0 {{vddd}} {FIRST_EDGE_NS - 0.1}n 0.2n 0.2n {HIGH_NS - 0.2}n {PERIOD_NS}n)
rclk clk_s clk 50
ven en_s 0 {{vddd}}
ren en_s cmp_en 50
{driver_instance()}

* comparator and its logic loads
xcmp inp inn cmp_clk cmp_clkb q qb vdda 0 rimsar_comparator
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f $ wire to the logic
cw_qb qb 0 2f $ wire to the logic
.end
"""
    path = Path(folder) / "comp_mismatch.sp"
    path.write_text(deck)
    return path


class Session:
    """One ngspice process in pipe mode, so that the mismatch draw and the parsed
    circuit are kept from one trial to the next."""

    def __init__(self, folder):
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(Path(folder) / "ngspice.log", "w")

    def run(self, commands):
        self.count += 1
        marker = f"@@end_{self.count}"
        self.process.stdin.write(commands.strip() + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError("ngspice stopped: " + " | ".join(lines[-5:]))
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        text = "\n".join(lines)
        self.log.write(text + "\n")
        self.log.flush()
        for line in lines:
            lowered = line.lower()
            if (lowered.startswith("error") or "simulation(s) aborted" in lowered
                    or "timestep too small" in lowered or "no such" in lowered
                    or "could not find" in lowered or " failed" in lowered):
                raise MeasurementError(f"ngspice: {line.strip()}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        finally:
            self.log.close()
        if self.process.returncode != 0:
            raise MeasurementError(f"ngspice exited with {self.process.returncode}")


def environment():
    """Corner, seed and paths that signoff hands to the bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    cells = Path(settings["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    root = Path.cwd()
    if not (root / "netlist/rimsar_comparator.spice").is_file():
        raise MeasurementError("run from the project root: netlist/rimsar_comparator.spice is missing")
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = write_deck(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], root, cells)

    session = Session(folder)
    try:
        session.run(f"source {deck.name}\nsave v(q) v(qb) v(inp) v(inn)")

        # find the offset at the comparator inputs by bisection
        # Each trial is the second of two equal comparisons, because the first one after
        # the operating point starts from another reset state. At ff_hot the offset of
        # the first comparison was seen to differ from the following ones by over 0.5 mV.
        trials = []
        stop = (FIRST_EDGE_NS + PERIOD_NS + HIGH_NS - 0.5) * 1e-9
        sense = (FIRST_EDGE_NS + PERIOD_NS - SETTLE_BEFORE_EDGE_NS) * 1e-9

        def compare(level_v):
            positive, negative = input_waveforms([level_v, level_v], 0.5, INPUT_LEAD_NS)
            text = session.run(
                f"alter @vip_src[pwl] = {positive}\nalter @vin_src[pwl] = {negative}\n"
                f"tran 0.2n {stop + 0.5e-9:.6g}\n"
                f"meas tran trial_p find v(inp) at={sense:.6g}\n"
                f"meas tran trial_n find v(inn) at={sense:.6g}\n"
                f"meas tran trial_q find v(q) at={stop:.6g}\n"
                f"meas tran trial_qb find v(qb) at={stop:.6g}")
            values = parse_figures(text, ["trial_p", "trial_n", "trial_q", "trial_qb"])
            values["trial_in"] = values["trial_p"] - values["trial_n"]
            if abs(values["trial_q"] - values["trial_qb"]) < 0.8 * vdd:
                raise MeasurementError(f"no decision at {level_v * 1e3:.4f} mV")
            decision = values["trial_q"] > values["trial_qb"]
            trials.append((level_v, values["trial_in"], decision))
            print(f"trial {len(trials):2d}: {level_v * 1e3:+9.4f} mV at the sources, "
                  f"{values['trial_in'] * 1e3:+9.4f} mV at the inputs, q={int(decision)}",
                  file=sys.stderr)
            return decision

        low, high = bisect_offset(compare, -RANGE_MV * 1e-3, RANGE_MV * 1e-3, STEPS)
        below = [inputs for level, inputs, _ in trials if level == low]
        above = [inputs for level, inputs, _ in trials if level == high]
        if not below or not above:
            raise MeasurementError(f"offset outside +-{RANGE_MV:g} mV")
        offset = 0.5 * (below[-1] + above[-1])
        slope, intercept = fit_line([(level, inputs) for level, inputs, _ in trials])

        # time decisions at the offset plus and minus the overdrive
        levels, expected = [], []
        for kind, sign in SEQUENCE:
            target = sign * PRIME_V if kind == "prime" else offset + sign * OVERDRIVE_MV * 1e-3
            levels.append((target - intercept) / slope)
            expected.append(sign if kind == "timed" else None)
        edges = [(FIRST_EDGE_NS + cycle * PERIOD_NS) * 1e-9 for cycle in range(len(levels))]
        positive, negative = input_waveforms(levels, 0.5, INPUT_LEAD_NS)
        stop = edges[-1] + HIGH_NS * 1e-9
        nodes = "v(clk) v(q) v(qb) v(inp) v(inn) v(xcmp.dip) v(xcmp.din) v(xcmp.xlat.lp) v(xcmp.xlat.ln)"
        wave_file = folder / "comp_timing.txt"
        if wave_file.exists():
            wave_file.unlink()
        session.run(
            f"save {nodes}\n"
            f"alter @vip_src[pwl] = {positive}\nalter @vin_src[pwl] = {negative}\n"
            f"tran 0.2n {stop:.6g}\n"
            f"set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {wave_file.name} {nodes}")
    finally:
        session.close()

    wave = read_waves(wave_file)
    for name in ["time"] + nodes.split():
        if name not in wave:
            raise MeasurementError(f"{wave_file.name} lacks {name}")
    cases = decision_cases(wave, edges, expected, vdd, vddd)
    for case in cases:
        applied = value_at(wave["time"], [p - n for p, n in zip(wave["v(inp)"], wave["v(inn)"])],
                           edges[case["cycle"]] - SETTLE_BEFORE_EDGE_NS * 1e-9)
        print(f"cycle {case['cycle']}: input {applied * 1e3:+.4f} mV, overdrive "
              f"{(applied - offset) * 1e3:+.4f} mV, decision {case['decision_s'] * 1e9:.3f} ns, "
              f"common mode {case['cm_v']:.3f} V, correct {case['correct']}", file=sys.stderr)
    worst = worst_case(cases)
    common_mode = max(case["cm_v"] for case in cases if case["correct"]) if any(
        case["correct"] for case in cases) else float("nan")
    if not all(case["correct"] for case in cases):
        print("a timed comparison was wrong or undecided at the end of the high phase; "
              "its decision time is the high phase", file=sys.stderr)

    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"decision_ns = {worst['decision_s'] * 1e9:.4f}")
    print(f"preamp_cm_v = {common_mode:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"comp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
