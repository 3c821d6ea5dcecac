# ============================================================================
# compensate.py   compensation flow and the check of its loop model
# ============================================================================

import json
from pathlib import Path

from . import check, op, spice
from .choice import TEST_FORM, zero_text
from .loop import FREQUENCIES, ROUNDING, CompensationError, margins, nearest_zero
from .points import label, points
from .variants import variant_name
from .writer import load_record

STAGES = ("models", "choose", "write")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# make runs the stages apart, so that a change below one stage reruns only that
# stage and the ones after it: the models of every point and code, the choice of
# form and Cc with the kick screen, and the writer of the netlists and the
# compensated sizing.

def main(args):
    from . import choice, loop, writer

    stages = STAGES if args.stage == "all" else (args.stage,)
    for stage in stages:
        {"models": loop.models_main, "choose": choice.main, "write": writer.main}[stage](args)


# ----------------------------------------------------------------------------
# Compensation check
# ----------------------------------------------------------------------------
# The loop model against a loop-gain probe (Tian) of the schematic at the
# typical point, for every form.

UGBW_LIMIT_PCT = 20
PM_LIMIT_DEG   = 10
ZERO_LIMIT     = 0.10
STEPS_A_DECADE = 40


def loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp, code=4, vcm=None):
    vdd, vcm, temp = op.settings(sizing, vcm, code, temp)
    lines = op.header(netlist_path, vcm, code, process, res, cap, temp, cell, "loop gain")
    lines += op.sources(vdd, vcm, code)
    lines += [f"xdut VDD VSS INP INN OUT T0 T1 T2 {cell}", f"cload OUT 0 {op.number(load_pf, 'load')}p",
              "vprobe INN OUT dc 0 ac 1", "iprobe 0 INN dc 0 ac 0"]
    if nodeset:
        lines.append(op.nodeset_line(nodeset))
    sweep = f"ac dec {STEPS_A_DECADE} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op",
              sweep, "let vx = v(inn)",
              "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
              sweep, "let ip = -i(vprobe)",

              # Return ratio from the voltage and the current injection
              "let tv = (1 - ac1.vx) / ac1.vx", "let ti = -ip / (ip + 1)",
              "let loop = (tv * ti - 1) / (tv + ti + 2)",
              "let loop_re = real(loop)", "let loop_im = imag(loop)",
              "wrdata loop.txt loop_re loop_im", ".endc", ".end", ""]
    return "\n".join(lines)


def read_loop(path, where=None):
    data = spice.read_wrdata(path, 2, where)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def probe_loop(sizing, netlist_path, cell, load_pf, folder, process, res, cap, temp, nodeset, vcm=None, code=4):
    folder = Path(folder)
    result = spice.run(loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp, code=code,
                                 vcm=vcm), folder, name="loop")
    frequencies, loop = read_loop(folder / "loop.txt", result.log)
    ugbw, pm = margins(frequencies, loop)
    return {"ugbw_mhz": float(ugbw / 1e6), "pm_deg": float(pm)}


def judge(form, predicted, measured, where=""):
    """A stable form must match the probe within the limits; the test form must be
    unstable in both, which holds the model's sense of the mirror-branch feedback."""
    ugbw_error = 100 * (predicted["ugbw_mhz"] / measured["ugbw_mhz"] - 1)
    pm_error = predicted["pm_deg"] - measured["pm_deg"]
    if form == TEST_FORM:
        passed = predicted["pm_deg"] < 0 and measured["pm_deg"] < 0
    else:
        passed = abs(ugbw_error) <= UGBW_LIMIT_PCT + ROUNDING and abs(pm_error) <= PM_LIMIT_DEG + ROUNDING
    return {"form": form, "point": where, "predicted": predicted, "measured": measured,
            "ugbw_error_pct": ugbw_error, "pm_error_deg": pm_error, "pass": passed}


def judge_zeros(entry):
    """Each single-zero hand figure against the nearest zero of the loop model."""
    rows = []
    for hand in entry["hand_zeros"]:
        model, ratio = nearest_zero(entry["zeros_mhz"], hand["zero_mhz"])
        rows.append({"tap": hand["tap"], "hand_mhz": hand["zero_mhz"], "model_mhz": model, "ratio": ratio,
                     "pass": abs(ratio - 1) <= ZERO_LIMIT + ROUNDING and model[0] * hand["zero_mhz"] > 0})
    return rows


def check_report(rows, zero_rows, record):
    lines = [f"{'form':<13}{'at':<22}{'Cc pF':>7}{'pred UGBW':>11}{'probe UGBW':>12}{'error %':>9}"
             f"{'pred PM':>9}{'probe PM':>10}{'error deg':>11}  verdict"]
    for row in rows:
        lines.append(f"{row['form']:<13}{row['point']:<22}{record['forms'][row['form']]['cc_pf']:>7.3f}"
                     f"{row['predicted']['ugbw_mhz']:>11.3f}{row['measured']['ugbw_mhz']:>12.3f}"
                     f"{row['ugbw_error_pct']:>+9.2f}{row['predicted']['pm_deg']:>9.1f}"
                     f"{row['measured']['pm_deg']:>10.1f}{row['pm_error_deg']:>+11.1f}  "
                     f"{'PASS' if row['pass'] else 'MISS'}")
    lines.append(f"UGBW in MHz and PM in deg, every form at {record['typical']} and each stable form at its worst "
                 f"UGBW point; limits {UGBW_LIMIT_PCT} % and {PM_LIMIT_DEG} deg; {TEST_FORM} must read unstable in both")
    for form, entry in record["forms"].items():
        if form == TEST_FORM:
            lines.append(f"{form}: worst predicted PM {entry['at_cc']['worst_pm_deg']:.1f} deg at the chosen Cc "
                         f"({entry['at_cc']['worst_pm_point']}), unstable as the mirror's inversion makes it")
        elif not entry["stable"]:
            lines.append(f"{form}: no Cc in the grid keeps the target at every point (MISS)")
        half = entry["at_half_cc"]
        lines.append(f"{form}: predicted PM at Cc/2 {entry['typical_half_cc']['pm_deg']:.1f} deg at "
                     f"{record['typical']}, {half['worst_pm_deg']:.1f} deg at the worst point "
                     f"({half['worst_pm_point']})")
    lines.append(f"single-zero hand zeros against the loop model at {record['typical']} (limit {ZERO_LIMIT:.0%}):")
    for row in zero_rows:
        lines.append(f"  {row['tap']}: hand {row['hand_mhz']:+.2f} MHz, model {zero_text(row['model_mhz'])} MHz, "
                     f"ratio {row['ratio']:.3f}  {'PASS' if row['pass'] else 'MISS'}")
    pair = record["forms"].get("zero_pair")
    if pair:
        lines.append("zero-pair hand zeros, printed and not judged, because the pair expression leaves out "
                     "the class-AB coupling of the output gates: " + ", ".join(
                         f"{row['tap']} +/-{row['zero_mhz']:.2f} MHz" for row in pair["hand_zeros"])
                     + "; model " + ", ".join(zero_text(zero) for zero in pair["zeros_mhz"][:6]) + " MHz")
    return "\n".join(lines)


def check_main(args):
    from . import design as design_file
    design = design_file.load(args.design)
    compensation = design.compensation
    if compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    sizing = check.load_sizing(args.sizing)
    record = load_record(args.compensation)
    out = Path(args.out)
    folder = out / "check_compensation"

    # One power-up of the sizing's netlist seeds every probe, because the operating
    # point does not depend on Cc and a form that rings would not power up cleanly.
    nodeset = op.power_up(sizing, record["netlist"], folder / "power_up", process=sizing["corner"],
                          res="typ", cap="typ", temp=sizing["temp"])
    rows = []
    for form in compensation.forms:
        if form not in record["forms"]:
            raise CompensationError(f"{args.compensation} lacks the form {form}")
        cell = variant_name(compensation.cell, form)
        netlist = Path(args.netlists) / f"{cell}.spice"
        measured = probe_loop(sizing, netlist, cell, compensation.load_pf, folder / form,
                              sizing["corner"], "typ", "typ", sizing["temp"], nodeset)
        row = judge(form, record["forms"][form]["typical"], measured, record["typical"])
        row["pass"] = row["pass"] and (form == TEST_FORM or record["forms"][form]["stable"])
        rows.append(row)

    # Each stable form is probed again where its model puts the worst UGBW, because
    # the bias there can differ from that of the typical point.
    chosen = {label(point): point for point in points(compensation.limits, compensation.row)}
    for form, entry in record["forms"].items():
        if form == TEST_FORM or not entry["stable"]:
            continue
        where = entry["at_cc"]["worst_ugbw_point"]
        predicted = [result for result in entry["points"] if result["point"] == where]
        if len(predicted) != 1:
            raise CompensationError(f"{args.compensation} holds {len(predicted)} predictions of {form} at {where}")
        site, code = predicted[0].get("site", where), predicted[0].get("code", 4)
        if site not in chosen:
            raise CompensationError(f"{args.compensation}: the worst point {where} of {form} is no point of the row")
        point = chosen[site]
        place = folder / f"{form}_worst"
        seed = op.power_up(sizing, record["netlist"], place / "power_up", vcm=point["vcm"], code=code,
                           process=point["process"], res=point["res"], cap=point["cap"], temp=point["temp"])
        cell = variant_name(compensation.cell, form)
        measured = probe_loop(sizing, Path(args.netlists) / f"{cell}.spice", cell, compensation.load_pf, place,
                              point["process"], point["res"], point["cap"], point["temp"], seed, vcm=point["vcm"],
                              code=code)
        rows.append(judge(form, predicted[0], measured, where))
    zero_rows = judge_zeros(record["forms"]["single_zero"]) if "single_zero" in record["forms"] else []
    passed = all(row["pass"] for row in rows + zero_rows) and bool(zero_rows)
    print(check_report(rows, zero_rows, record))
    print(f"check-compensation: {'PASS' if passed else 'MISS'}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_compensation.json").write_text(json.dumps(
        {"generator": "clinch check-compensation", "ugbw_limit_pct": UGBW_LIMIT_PCT, "pm_limit_deg": PM_LIMIT_DEG,
         "zero_limit": ZERO_LIMIT, "rows": rows, "zeros": zero_rows, "verdict": "PASS" if passed else "MISS"},
        indent=2) + "\n")
    return 0 if passed else 1
