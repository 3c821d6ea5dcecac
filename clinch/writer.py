# ============================================================================
# writer.py   compensated sizing and netlists of the chosen form
# ============================================================================

import json
import math
from pathlib import Path

from . import size
from .loop import CompensationError, stage_inputs
from .variants import capacitor_parts, compensated, variant_name, variant_netlist


def write_netlists(sizing, compensation, record, folder, source):
    """Every form as a variant at its own Cc, and the chosen form as the cell itself and
    as each part that holds a compensation capacitor."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = compensation.cell
    written = []
    for form in compensation.forms:
        cc_pf = record["forms"][form]["cc_pf"]
        names = [cell, variant_name(cell, form)] if form == record["form"] else [variant_name(cell, form)]
        for name in names:
            path = folder / f"{name}.spice"
            path.write_text(variant_netlist(sizing, compensation, form, cc_pf, name, source))
            written.append(path)
        if form == record["form"]:
            chosen = compensated(sizing, compensation, compensation.forms[form], cc_pf)
            for part in capacitor_parts(chosen, compensation):
                path = folder / f"{part}.spice"
                path.write_text(size.netlist(chosen, part, source, command="clinch compensate"))
                written.append(path)
    return written


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise CompensationError(f"missing {path}; run 'make compensate' first")
    try:
        record = json.loads(path.read_text())
        forms = record["forms"]
        for entry in forms.values():
            for key in ("ugbw_mhz", "pm_deg"):
                if not math.isfinite(float(entry["typical"][key])):
                    raise ValueError(key)
                for result in entry["points"]:
                    if not math.isfinite(float(result[key])):
                        raise ValueError(f"{key} at {result['point']}")
            float(entry["cc_pf"])
            bool(entry["stable"])
            str(entry["at_cc"]["worst_ugbw_point"])
        record["cc_pf"] = float(record["cc_pf"])
        record["netlist"] = str(record["netlist"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CompensationError(f"garbled {path}: {error!r}") from None
    return record


def main(args):
    design, sizing, folder = stage_inputs(args)
    record = load_record(folder / "compensation.json")
    for path in write_netlists(sizing, design.compensation, record, args.netlists, args.design):
        print(f"wrote {path}")

    # The sizing with the chosen capacitors, from which the layout is drawn
    chosen = compensated(sizing, design.compensation, design.compensation.forms[record["form"]], record["cc_pf"])
    chosen.update(generator=f"clinch compensate {args.design}",
                  compensation={"form": record["form"], "cc_pf": record["cc_pf"]})
    (folder / "compensated.json").write_text(json.dumps(chosen, indent=2) + "\n")
    print(f"wrote {folder / 'compensated.json'}")
