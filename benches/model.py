"""Model bench: the real-number model against the extracted macro at one corner.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. The block decks in
benches/model/ give the model's parameters at this corner, on the blocks of $SIGNOFF_NETLIST.
The parameters go into bias_driver_params.svh, Icarus runs model/bias_driver.sv on the
kickback, wake-up and pd-pulse cases, and ngspice runs the same cases on the macro
(benches/kickback.sp and benches/wake.sp, kickback with three more measures and wake-up also
at 10 pF, and benches/model/pd_pulse.sp).
Prints `name = value` lines; exits non-zero when any simulation fails or a figure is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# same start-up as signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def inline(path, seen=()):
    """Deck text with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            target = (path.parent / match.group(1)).resolve()
            if target in seen:
                raise BenchError(f"{path} includes {target} twice")
            lines.append(inline(target, seen + (target,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def spice(name, body, params, run):
    """Runs one deck under the corner's header and netlist; returns its printed figures."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f"* model bench: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    text = "\n".join(lines) + "\n" + body + "\n"
    if not re.search(r"^\.end\s*$", text, re.MULTILINE):
        text += ".end\n"
    deck = run / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True,
                            timeout=1200)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    # a stepping method that fails before another one succeeds is no failure of the run
    if result.returncode != 0 or re.search(r"^\s*Error\b|error on line|^(?!.*stepping).*failed|aborted|"
                                           r"[Tt]imestep too small", log, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}: see {run / (name + '.log')}")
    figures = {}
    for match in re.finditer(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$", log, re.MULTILINE | re.IGNORECASE):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def blocks(run, cload):
    """Model parameters at this corner, from the block decks."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    master = need(spice("master", inline(BENCHES / "model" / "master.sp"), {}, run),
                  ["vg_nom_v", "r_iref_ohm", "vg_half_v", "ibias_ua", "itime_ratio", "tau_ref_us", "tau_ref_fast_ns"], "master")
    level = master["vg_nom_v"]
    fbnet = need(spice("fbnet", inline(BENCHES / "model" / "fbnet.sp"), {"level": level}, run),
                 ["riso_ohm", "rf_ohm", "cf_f", "cout_sub_f", "cfb_sub_f"], "fbnet")
    load_deck = inline(BENCHES / "line_load.spice") + "\n" + inline(BENCHES / "model" / "load.sp")
    load = need(spice("load", load_deck, {"level": level, "cload": cload}, run), ["cl_f", "rline_ohm"], "load")
    pdctl = need(spice("pdctl", inline(BENCHES / "model" / "pdctl.sp"), {"level": level}, run),
                 ["t_en_ns", "t_oneshot_us", "rb_wake_ohm", "rshort_wake_ohm", "rshort_half_ohm", "rclamp_ohm", "roff_line_gohm",
                  "vdd_good_rise_v", "vdd_good_fall_v", "itime_good_ua"], "pdctl")
    pdctl.update(need(spice("pdctl_open", inline(BENCHES / "model" / "pdctl_open.sp"),
                            {"level": level, "oneshot": pdctl["t_oneshot_us"] * 1e-6}, run),
                      ["q_open_out_fc", "q_open_line_fc", "q_open_fb_fc"], "pdctl_open"))
    ota_load = {"cf": fbnet["cf_f"], "riso": fbnet["riso_ohm"], "cl": load["cl_f"]}
    ota = need(spice("ota", inline(BENCHES / "model" / "ota.sp"), ota_load, run),
               ["a0_db", "ugf_hz", "ota_pm_deg", "ro_ohm", "cinn_f"], "ota")
    slew_load = dict(ota_load, rb=pdctl["rb_wake_ohm"], ro=ota["ro_ohm"])
    ota.update(need(spice("ota_slew", inline(BENCHES / "model" / "ota_slew.sp"), slew_load, run),
                    ["vos_v", "vo_drop_v", "sr_up_vps", "sr_down_vps", "sr_up_wake_vps", "sr_down_wake_vps",
                     "t_ota_on_ns"], "ota_slew"))
    cells_deck = inline(BENCHES / "line_load.spice") + "\n" + inline(BENCHES / "model" / "cells.sp")
    cells = need(spice("cells", cells_deck, {"level": level, "cload": cload}, run),
                 ["q_rise_fc", "q_fall_fc", "i_far_peak_ua", "i_far_low_ua"], "cells")
    write_kick(run / "kick.txt", run / "kick_period.txt")
    vg_vt = (master["vg_nom_v"] - 2 ** 0.5 * master["vg_half_v"]) / (1 - 2 ** 0.5)
    # fb's capacitance to ground: OTA input, network's substrate side, and the top level's wiring,
    # fixed at the 40 fF from fb to vss of the macro's flat extraction (signoff/macro.toml)
    cfb = ota["cinn_f"] + fbnet["cfb_sub_f"] + 40e-15
    params = {
        "VDD_NOM": vdd,
        "VG_NOM": master["vg_nom_v"],
        "VG_VT": vg_vt,
        "R_IREF": master["r_iref_ohm"],
        "ITIME_RATIO": master["itime_ratio"],
        "TAU_REF": master["tau_ref_us"] * 1e-6,
        "TAU_REF_FAST": master["tau_ref_fast_ns"] * 1e-9,
        "A0": 10 ** (ota["a0_db"] / 20),
        "UGF": ota["ugf_hz"],
        "RO": ota["ro_ohm"],
        "SR_UP": ota["sr_up_vps"],
        "SR_DOWN": ota["sr_down_vps"],
        "SR_UP_WAKE": ota["sr_up_wake_vps"],
        "SR_DOWN_WAKE": ota["sr_down_wake_vps"],
        "VOS": ota["vos_v"],
        "VO_DROP": ota["vo_drop_v"],
        "T_OTA_ON": max(ota["t_ota_on_ns"], 0.0) * 1e-9,
        "RISO": fbnet["riso_ohm"],
        "RF": fbnet["rf_ohm"],
        "CF": fbnet["cf_f"],
        "CFB": cfb,
        "RB": pdctl["rb_wake_ohm"],
        "RSHORT": pdctl["rshort_wake_ohm"],
        "RSHORT_HALF": pdctl["rshort_half_ohm"],
        "RCLAMP": pdctl["rclamp_ohm"],
        "T_EN": pdctl["t_en_ns"] * 1e-9,
        "T_ONESHOT": pdctl["t_oneshot_us"] * 1e-6,
        "VDD_GOOD_RISE": pdctl["vdd_good_rise_v"],
        "VDD_GOOD_FALL": pdctl["vdd_good_fall_v"],
        "ITIME_GOOD": pdctl["itime_good_ua"] * 1e-6,
        "Q_OPEN_OUT": pdctl["q_open_out_fc"] * 1e-15,
        "Q_OPEN_LINE": pdctl["q_open_line_fc"] * 1e-15,
        "Q_OPEN_FB": pdctl["q_open_fb_fc"] * 1e-15,
    }
    # the load is the bench's, and a testbench may change cload: its gates stay
    loads = {"LOAD_CLOAD": load["cl_f"], "LOAD_RLINE": load["rline_ohm"],
             "LOAD_GATES": load["cl_f"] - farads(cload)}
    extra = {"kick_rise_fc": cells["q_rise_fc"], "kick_fall_fc": cells["q_fall_fc"],
             "kick_far_peak_ua": cells["i_far_peak_ua"],
             "ota_pm_deg": ota["ota_pm_deg"]}
    return params, loads, extra


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)


def write_kick(raw, out, start=40e-9, period=10e-9, step=0.25e-9, sections=4):
    """The cells' current into each section over one period, as each model step's charge over the step."""
    points = []
    for line in raw.read_text().splitlines():
        fields = line.split()
        # wrdata writes a time and a value for each vector
        if len(fields) == 2 * sections:
            points.append((float(fields[0]), [float(value) for value in fields[1::2]]))
    if not points or points[-1][0] < start + period - step:
        raise BenchError(f"{raw} does not reach the end of the period")
    rows = []
    for index in range(round(period / step)):
        lo, hi = start + index * step, start + (index + 1) * step
        inside = [(t, i) for t, i in points if lo <= t <= hi]
        charges = [sum((t1 - t0) * (i0[k] + i1[k]) / 2 for (t0, i0), (t1, i1) in zip(inside, inside[1:]))
                   for k in range(sections)]
        rows.append(" ".join(f"{charge / step:.6e}" for charge in charges))
    lines = ["# Generated by benches/model.py from cells.sp: current into each line section (near to far)",
             f"# from the 16 delay cells at 100 MHz, A, one row a {step * 1e9:g} ns step over one period"]
    out.write_text("\n".join(lines + rows) + "\n")


def write_params(path, params, loads, origin):
    lines = [f"// Generated by benches/model.py from {origin}; do not edit.",
             "// Parameters of model/bias_driver.sv and its bench load, in SI units.",
             "`define BIAS_DRIVER_PARAMS \\"]
    entries = [f"    .{name}({value:.6e})" for name, value in params.items()]
    lines.append(", \\\n".join(entries))
    lines += [f"`define {name} {value:.6e}" for name, value in loads.items()]
    path.write_text("\n".join(lines) + "\n")


def icarus(name, run, params_dir, defines=(), label=None):
    """Compiles and runs one model testbench; returns its printed figures."""
    label = label or name
    binary = run / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(params_dir), "-I", str(MODEL)]
    command += [f"-D{define}" for define in defines]
    command += [str(MODEL / "bias_driver.sv"), str(MODEL / f"{name}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=run, capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    (run / f"{label}.log").write_text(log)
    if result.returncode != 0 or "FAIL" in log:
        raise BenchError(f"vvp failed on {label}: see {run / (label + '.log')}")
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^([a-z][a-z0-9_]*) = ({NUMBER})$", log, re.MULTILINE)}


def with_load(deck, cload, where):
    """A bench's deck with its load set to cload."""
    deck, count = re.subn(r"^\.param cload=\S+", f".param cload={cload}", deck, count=1, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{where} has no '.param cload=' line")
    return deck


def before(deck, marker, where):
    """A bench's deck up to the line that begins with marker."""
    head, found, _ = deck.partition("\n" + marker)
    if not found:
        raise BenchError(f"{where} has no '{marker}' line")
    return head


def transistors(run, cload):
    """The kickback, wake-up and pd-pulse cases on the macro, as their benches run them."""
    # the row's 0.5 pC case, its control section left open for the lines below
    kick = before(inline(BENCHES / "kickback.sp"), ".endc", "benches/kickback.sp")
    # the bench saves the far end only; the error against vg needs vg too
    kick, count = re.subn(r"^save v\(sense\)$", "save v(sense) v(xdut.x1.vg)", kick, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/kickback.sp has no 'save v(sense)' line")
    kick += ("\nmeas tran vg0 find v(xdut.x1.vg) at=0.99u\nlet error_mv = (v0 - vg0)*1000\n"
             "let undershoot_mv = 1000*(abs(v0 - vlow) + v0 - vlow)/2\nprint error_mv undershoot_mv\n"
             "set filetype=ascii\nwrite kickback.raw v(sense)\n.endc")
    kick = with_load(kick, cload, "benches/kickback.sp")
    kickback = need(spice("kickback_macro", kick, {}, run),
                    ["recovery_us", "disturbance_mv", "undershoot_mv", "error_mv"], "kickback")
    wake = need(spice("wake_macro", inline(BENCHES / "wake.sp"), {}, run), ["settle_us"], "wake")
    # the same release into 10 pF
    light = before(inline(BENCHES / "wake.sp"), ".endc", "benches/wake.sp")
    light = with_load(light, "10p", "benches/wake.sp") + "\n.endc"
    wake.update({f"{name}_10p": value for name, value in
                 need(spice("wake_10p_macro", light, {}, run), ["settle_us", "overshoot_mv"], "wake at 10 pF").items()})
    pd_pulse = need(spice("pd_pulse_macro", inline(BENCHES / "model" / "pd_pulse.sp"), {}, run),
                    ["pd_return_us", "release_step_mv"], "pd pulse")
    return kickback, wake, pd_pulse


def netlist_origin():
    """Which blocks of $SIGNOFF_NETLIST are extracted, from its section headers."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drawn, schematic = [], []
    for block in ("master", "ota", "fbnet", "pdctl"):
        if re.search(rf"^\* {block}, extracted", text, re.MULTILINE):
            drawn.append(block)
        elif re.search(rf"^\.subckt {block} ", text, re.MULTILINE | re.IGNORECASE):
            schematic.append(block)
        else:
            raise BenchError(f"{block} is not in $SIGNOFF_NETLIST")
    return f"{', '.join(drawn) or 'none'} extracted; {', '.join(schematic) or 'none'} schematic"


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    cload = os.environ.get("SIGNOFF_CLOAD", "10p")
    (run / ".spiceinit").write_text(SPICEINIT)
    try:
        origin = (f"the model bench at corner {os.environ['SIGNOFF_CORNER']}, cload {cload} "
                  f"({netlist_origin()})")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    try:
        params, loads, extra = blocks(run, cload)
        write_params(run / "bias_driver_params.svh", params, loads, origin)
        model_kick = need(icarus("tb_kickback", run, run),
                          ["recovery_us", "disturbance_mv", "undershoot_mv", "error_mv"], "model kickback")
        model_wake = need(icarus("tb_wake", run, run, ["WAKE_CLOAD=100e-12"]), ["settle_us"], "model wake")
        model_wake_10p = need(icarus("tb_wake", run, run, ["WAKE_CLOAD=10e-12"], "tb_wake_10p"),
                              ["settle_us", "overshoot_mv"], "model wake at 10 pF")
        model_pd = need(icarus("tb_pd_pulse", run, run), ["pd_return_us", "release_step_mv"], "model pd pulse")
        kickback, wake, pd_pulse = transistors(run, cload)
    except (BenchError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    out = {
        "recovery_model_us": model_kick["recovery_us"],
        "recovery_transistors_us": kickback["recovery_us"],
        "recovery_error_pct": 100 * (model_kick["recovery_us"] / kickback["recovery_us"] - 1),
        "disturbance_model_mv": model_kick["disturbance_mv"],
        "disturbance_transistors_mv": kickback["disturbance_mv"],
        "undershoot_model_mv": model_kick["undershoot_mv"],
        "undershoot_transistors_mv": kickback["undershoot_mv"],
        "wake_model_us": model_wake["settle_us"],
        "wake_transistors_us": wake["settle_us"],
        "wake_10p_model_us": model_wake_10p["settle_us"],
        "wake_10p_transistors_us": wake["settle_us_10p"],
        "overshoot_10p_model_mv": model_wake_10p["overshoot_mv"],
        "overshoot_10p_transistors_mv": wake["overshoot_mv_10p"],
        "pd_return_model_us": model_pd["pd_return_us"],
        "pd_return_transistors_us": pd_pulse["pd_return_us"],
        "release_step_model_mv": model_pd["release_step_mv"],
        "release_step_transistors_mv": pd_pulse["release_step_mv"],
        "error_model_mv": model_kick["error_mv"],
        "error_transistors_mv": kickback["error_mv"],
        "ota_ugf_mhz": params["UGF"] / 1e6,
        "ota_pm_deg": extra["ota_pm_deg"],
        "ota_ro_kohm": params["RO"] / 1e3,
        "riso_kohm": params["RISO"] / 1e3,
        "cf_pf": params["CF"] * 1e12,
        "oneshot_us": params["T_ONESHOT"] * 1e6,
        "vdd_good_rise_v": params["VDD_GOOD_RISE"],
        "kick_rise_fc": extra["kick_rise_fc"],
        "kick_fall_fc": extra["kick_fall_fc"],
        "kick_far_peak_ua": extra["kick_far_peak_ua"],
    }
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
