import os
import re
import subprocess

from .array import BITS
from .files import SENTINEL

KIT = "ihp-sg13g2"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

VCM = 0.6
AC_FREQUENCY = 1e6
CAPACITANCE_FILE = "capacitance.txt"
CHARGE_FILE = "charge.txt"
STEPS_FILE = "steps.txt"

# Carry transient, one sample and hold for each bit (seconds)
FIRST_SAMPLE = 60e-9  # one clock after the supply ramp, for the boost capacitor
SAMPLE_TIME = 80e-9
HOLD_SETTLE = 20e-9
MOVE_TIME = 30e-9
INPUT_DELAY = 2e-9  # input step after SAMPLE rises
EARLY_READ = 6e-9  # second read before each read, for the settling check
LATE_READ = 1e-9
SAMPLING_CODE = 0b1000000000  # DACP

SIDES = ("p", "n")

# TOP_P - TOP_N of the held-charge sweep about VCM, past the ends of the input range
SWEEP_POINTS = 41
SWEEP_SPAN = 1.0


class SimulationError(Exception):
    pass


def sampling_state(side):
    """Bottom-plate levels in the sampling code, 1 for VREF (P: B9 only, N: the complement)."""
    state = {bit: (SAMPLING_CODE >> bit) & 1 for bit in BITS}
    if side == "n":
        state = {bit: 1 - level for bit, level in state.items()}
    return state


def carry_code(bit):
    """Code nearest 512 whose lowest set bit is this one, so its input stays small."""
    return 512 if bit == 9 else 512 + (1 << bit)


def carry_schedule():
    """For each bit: SAMPLE rise, and the DACP moves of its hold with the read times.

    After the hold entry the plates go to the code below the carry, cross it and come
    back, so each read is taken with the comparator inputs within about one LSB.
    """
    mask = (1 << 10) - 1
    schedule = []
    time = FIRST_SAMPLE
    for bit in BITS:
        code = carry_code(bit)
        below, at = (code - 1) ^ mask, code ^ mask  # DACP holds the complement of the code
        hold = time + SAMPLE_TIME
        moves = [(hold + HOLD_SETTLE, below), (hold + HOLD_SETTLE + MOVE_TIME, at),
                 (hold + HOLD_SETTLE + 2 * MOVE_TIME, below)]
        end = hold + HOLD_SETTLE + 3 * MOVE_TIME
        reads = [moves[1][0], moves[2][0], end]
        schedule.append({"bit": bit, "code": code, "sample": time, "hold": hold,
                         "moves": moves, "reads": reads, "end": end})
        time = end
    return schedule


def ns(seconds):
    return ("%.4f" % (seconds * 1e9)).rstrip("0").rstrip(".") + "n"


# RUN FOLDER

def kit_osdi_lines(pdk_root):
    path = os.path.join(pdk_root, KIT_SPICEINIT)
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise SimulationError(f"cannot read the kit's .spiceinit: {error}")
    osdi = []
    for line in lines:
        if line.startswith("osdi"):
            spelled = line.replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
            osdi.append(spelled.replace("'", ""))
    if not osdi:
        raise SimulationError(f"{path} has no osdi line")
    return osdi


def write_spiceinit(folder, pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]  # print keeps 12 digits
    lines += kit_osdi_lines(pdk_root)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, text):
    deck = os.path.join(folder, deck_name)
    log = os.path.splitext(deck)[0] + ".log"
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=KIT)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    check_log(log, result.returncode)
    return log


LOG_FAILURES = re.compile(r"error|abort|fail|singular|timestep too small|no such vector|not found",
                          re.IGNORECASE)


def check_log(path, returncode=0):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}")
    bad = [line.strip() for line in lines if LOG_FAILURES.search(line)]
    if bad:
        raise SimulationError(f"{os.path.basename(path)}: {bad[0]}")
    if returncode != 0:
        raise SimulationError(f"{os.path.basename(path)}: ngspice exited with {returncode}")
    if not any("ngspice-" in line and "done" in line for line in lines):
        raise SimulationError(f"{os.path.basename(path)}: ngspice did not finish")


# DECK PARTS

def includes(paths):
    lines = [f".include {paths['header']}", f".include {paths['netlist']}"]
    lines += [f".include {paths['root']}/blocks/comparator.sp",
              f".include {paths['root']}/blocks/pitsa_core.sp"]
    lines.append(f".include {paths['stdcell']}")
    return "\n".join(lines)


def switch_nodesets(sides):
    # The switch holds its off state in a latch set at hold entry. Its operating point
    # has a second solution with the gate up, so the hold state is given as a start.
    # The boost node is a port of the switch, so it is named at the side's level.
    lines = []
    for side in sides:
        lines.append(f".nodeset v({side}.xsw.gate)=0 v({side}.xsw.ctrl)={{vref}} v({side}.boost)={{vref}}")
    return "\n".join(lines)


def sweep_differences():
    step = 2 * SWEEP_SPAN / (SWEEP_POINTS - 1)
    return [round(-SWEEP_SPAN + index * step, 6) for index in range(SWEEP_POINTS)]


def level(state):
    return "{vref}" if state else "0"


# AC AND NOISE DECK

def ac_deck(paths, device_sizes):
    held = []
    for side in SIDES:
        state = sampling_state(side)
        held.append(f"VTOP{side.upper()} top_{side} 0 dc {VCM} ac 0")
        held.append(f"VXL{side.upper()} xl_{side} 0 dc {level(side == 'n')} ac 0")
        for bit in BITS:
            held.append(f"VB{side.upper()}{bit} b{side}{bit} 0 dc {level(state[bit])} ac 0")
    plates_p = " ".join(f"bp{bit}" for bit in BITS)
    plates_n = " ".join(f"bn{bit}" for bit in BITS)

    bare = []
    for index, (width, length) in enumerate(device_sizes):
        bare.append(f"VBARE{index} bare{index} 0 dc 0 ac 1")
        bare.append(f"XBARE{index} bare_top{index} bare{index} cap_cmim w={width}u l={length}u")
        bare.append(f"VBARETOP{index} bare_top{index} 0 dc 0 ac 0")

    control = [f"let omega = 2*pi*{AC_FREQUENCY:g}", ""]

    # The noise run comes first, so its spectrum is the plot noise1
    control += [
        "* PREAMP NOISE",
        "* Integrated at the preamp output and referred to its input by the gain below,",
        "* with both inputs held by sources. The kT/C of the array is counted apart.",
        "alter @vtopp[acmag] = 1",
        "noise v(xcmp.outp,xcmp.outn) vtopp dec 20 1e3 5e9",
        "setplot noise1",
        "let noise_density = onoise_spectrum*onoise_spectrum",
        "let noise_total = sqrt(integ(noise_density))",
        "let noise_out_uv = 1e6*noise_total[length(noise_total)-1]",
        f"print noise_out_uv >> {CAPACITANCE_FILE}",
        "alter @vtopp[acmag] = 0",
        "",
    ]

    def drive(sources, antiphase, names):
        lines = []
        for source in sources:
            lines.append(f"alter @{source}[acmag] = 1")
        for source in antiphase:
            lines.append(f"alter @{source}[acmag] = 1")
            lines.append(f"alter @{source}[acphase] = 180")
        lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for name, expression in names:
            lines.append(f"let {name} = 1e15*imag({expression})/omega")
            lines.append(f"print {name} >> {CAPACITANCE_FILE}")
        for source in list(sources) + list(antiphase):
            lines.append(f"alter @{source}[acmag] = 0")
            lines.append(f"alter @{source}[acphase] = 0")
        return lines + [""]

    # Bottom plates move the converter's way, N opposite to P, with TOP and XL held.
    # A held node takes the coupled charge in at the plus end of its source, so
    # the P side reads +i and the N side, driven in antiphase, reads -i.
    for bit in BITS:
        control.append(f"* DRIVE B{bit}")
        control += drive([f"vbp{bit}"], [f"vbn{bit}"], [
            (f"c_top_p_b{bit}", "i(vtopp)"), (f"c_xl_p_b{bit}", "i(vxlp)"),
            (f"c_top_n_b{bit}", "-i(vtopn)"), (f"c_xl_n_b{bit}", "-i(vxln)")])

    # Both TOPs are driven in antiphase, so the preamp sees a differential input as in
    # a conversion. This puts about 10 fF more of the preamp into C_TT than the
    # single-ended drive of cdac_ac. The driven node gives its charge out, hence -i on
    # the P side.
    control.append("* DRIVE TOP")
    top_names = [("c_tt_p", "-i(vtopp)"), ("c_tx_p", "i(vxlp)"),
                 ("c_tt_n", "i(vtopn)"), ("c_tx_n", "-i(vxln)")]
    top_names += [(f"c_bare{index}", "i(vbaretop%d)" % index) for index in range(len(device_sizes))]
    control += drive(["vtopp"], ["vtopn"], top_names)[:-1]
    control.append("let preamp_gain = mag(v(xcmp.outp)-v(xcmp.outn))/2")
    control.append(f"print preamp_gain >> {CAPACITANCE_FILE}")
    control.append("")

    control.append("* DRIVE XL")
    control += drive(["vxlp"], ["vxln"], [
        ("c_xx_p", "-i(vxlp)"), ("c_xt_p", "i(vtopp)"),
        ("c_xx_n", "i(vxln)"), ("c_xt_n", "-i(vtopn)")])

    # The held TOP charge is not linear in the TOP difference, mostly through the
    # preamp's input pair. Both TOPs step apart about VCM, and the antiphase drive at
    # each point gives the capacitance of everything on each TOP there.
    control.append("* HELD CHARGE")
    control += ["alter @vtopp[acmag] = 1", "alter @vtopn[acmag] = 1", "alter @vtopn[acphase] = 180"]
    for index, difference in enumerate(sweep_differences()):
        control.append(f"alter vtopp dc = {VCM + difference / 2:.6g}")
        control.append(f"alter vtopn dc = {VCM - difference / 2:.6g}")
        control.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for side, expression in (("p", "-i(vtopp)"), ("n", "i(vtopn)")):
            control.append(f"let c_sweep_{side}_{index} = 1e15*imag({expression})/omega")
            control.append(f"print c_sweep_{side}_{index} >> {CHARGE_FILE}")
    control.append("")

    control.append("quit 0")

    return f"""model bench: capacitances of the loaded DAC array at TOP and XL, and preamp noise
{includes(paths)}

* SUPPLIES AND CONTROLS
* Both sides sit in their hold state. SAMPLE is low, the preamp is enabled and the
* latch sits in precharge.
VSUPPLY supply_source 0 {{vdd}}
RSUPPLY supply_source supply_wire 1
LSUPPLY supply_wire vdd 1n
VREFERENCE reference_source 0 {{vref}}
RREFERENCE reference_source reference_wire 10
LREFERENCE reference_wire vref 1n
VSAMPLE sample_source 0 0
RSAMPLE sample_source sample 50
VENABLE enable_source 0 {{vdd}}
RENABLE enable_source enable 50
VCLOCK clock_source 0 0
RCLOCK clock_source clock 50
VINP inp_source 0 {VCM}
RINP inp_source inp 300
VINN inn_source 0 {VCM}
RINN inn_source inn 300

* HELD NODES
* TOP at the input common mode, XL at its hold rail, plates in the sampling code
{chr(10).join(held)}

* LOADED ARRAY
XSIDEP vdd vref 0 0 sample inp top_p top_n xl_p {plates_p} pitsa_side
XSIDEN vdd vref 0 vref sample inn top_n top_p xl_n {plates_n} pitsa_side
XCMP vdd vref 0 enable clock top_p top_n q qb comparator
XBQ cmp q vdd 0 sg13g2_buf_1

* BARE DEVICES
* One of each size in the extracted array, for the mismatch draws
{chr(10).join(bare)}

* STARTING POINT
.nodeset v(q)=0 v(qb)={{vdd}}
{switch_nodesets(["xsidep", "xsiden"])}

.control
{chr(10).join(control)}
.endc
.end
"""


# BIT-WEIGHT TRANSIENT DECK

def code_sources(schedule):
    """Controller bits P9..P0, at the sampling code except during each hold."""
    events = []
    for entry in schedule:
        events += entry["moves"] + [(entry["end"], SAMPLING_CODE)]
    lines = []
    for bit in BITS:
        value = (SAMPLING_CODE >> bit) & 1
        points = ["0 0", f"20n {'{vdd}' if value else '0'}"]
        for time, code in events:
            new = (code >> bit) & 1
            if new != value:
                points.append(f"{ns(time)} {'{vdd}' if value else '0'}")
                points.append(f"{ns(time + 1e-9)} {'{vdd}' if new else '0'}")
                value = new
        lines.append(f"VP{bit} p{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"RP{bit} p{bit}_source p{bit} 50")
    return "\n".join(lines)


def sample_source(schedule):
    points = ["0 0"]
    for entry in schedule:
        points += [f"{ns(entry['sample'])} 0", f"{ns(entry['sample'] + 1e-9)} {{vdd}}",
                   f"{ns(entry['hold'])} {{vdd}}", f"{ns(entry['hold'] + 1e-9)} 0"]
    return f"VSAMPLE sample_source 0 pwl({' '.join(points)})"


def input_sources(schedule, inputs):
    """Differential input of each sample about the common mode, VINP rising with it."""
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        points = ["0 0", f"20n {VCM + sign * inputs[schedule[0]['bit']] / 2:.7g}"]
        for previous, entry in zip(schedule, schedule[1:]):
            step = entry["sample"] + INPUT_DELAY
            points.append(f"{ns(step)} {VCM + sign * inputs[previous['bit']] / 2:.7g}")
            points.append(f"{ns(step + 1e-9)} {VCM + sign * inputs[entry['bit']] / 2:.7g}")
        lines.append(f"V{name.upper()} {name}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def read_points(schedule):
    """Names and times of every read, in the order of the steps file."""
    points = []
    for entry in schedule:
        for index, time in enumerate(entry["reads"]):
            points.append((f"b{entry['bit']}_{index}", time))
    return points


def transient_deck(paths, reltol, inputs):
    """Deck of the carry transient; inputs holds the differential input of each bit (V)."""
    schedule = carry_schedule()
    stop = schedule[-1]["end"]
    nodes = {"top_p": "v(xcore.top_p)", "top_n": "v(xcore.top_n)", "vref": "v(vref)"}

    control = [f"save {' '.join(nodes.values())}",
               f"tran 0.2n {ns(stop)} 0 1n",
               "if length(time) < 2",
               "  echo ERROR: the transient gave no points",
               "  quit 1",
               "end", ""]
    for label, time in read_points(schedule):
        for name, vector in nodes.items():
            for when, offset in (("late", LATE_READ), ("early", EARLY_READ)):
                if name == "vref" and when == "early":
                    continue
                measure = f"{name}_{when}_{label}"
                control.append(f"let {measure} = {SENTINEL}")
                control.append(f"meas tran {measure} find {vector} at={ns(time - offset)} > /dev/null")
                control.append(f"print {measure} >> {STEPS_FILE}")
    control.append("quit 0")

    return f"""model bench: carry steps at the floating top plates of the loaded DAC array
{includes(paths)}

* SUPPLIES
VDD vdd_source 0 pwl(0 0 20n {{vdd}})
RDD vdd_source vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 20n {{vref}})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* INPUTS
* One input a sample, near the transition into that bit's carry code. Each step
* lands {ns(INPUT_DELAY)} after SAMPLE rises, so the input moves only through an open switch.
{input_sources(schedule, inputs)}
RINP inp_source inp 300
RINN inn_source inn 300

* CONTROLS
* The latch clock stays low, so the comparator loads TOP in precharge without kickback
{sample_source(schedule)}
RSAMPLE sample_source sample_in 50
VCMPCLK cmpclk_source 0 0
RCMPCLK cmpclk_source cmpclk_in 50
VCMPEN cmpen_source 0 pwl(0 0 20n {{vdd}})
RCMPEN cmpen_source cmpen_in 50

* CODE SOURCES
* In each hold the plates go to the code below the carry, cross it and come back, one
* move every {ns(MOVE_TIME)}. The core turns each controller bit into D through its own kit cells.
{code_sources(schedule)}

* CORE
XCORE vdd vref 0 inp inn sample_in cmpclk_in cmpen_in
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 cmp pitsa_core

.option method=gear reltol={reltol:g}

.control
{chr(10).join(control)}
.endc
.end
"""
