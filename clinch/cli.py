# ============================================================================
# cli.py   the clinch command
# ============================================================================

import argparse
import importlib
import sys

from . import kit


CACHE_HELP = ("a folder of power-up results keyed by the deck and the netlist's content, which commands "
              "running the same netlist share")


def parser():
    top = argparse.ArgumentParser(prog="clinch", description="gm/ID sizing for the SG13G2 3.3 V devices")
    commands = top.add_subparsers(dest="command", required=True)

    lut = commands.add_parser("lut", help="sweep the device tables into build/lut")
    lut.add_argument("--out", default="build/lut")
    lut.add_argument("--kinds", nargs="+", default=["nmos", "pmos"], choices=sorted(kit.MOS))
    lut.add_argument("--corners", nargs="+", default=list(kit.MOS_CORNERS), choices=kit.MOS_CORNERS)
    lut.add_argument("--jobs", type=int, default=None, help="worker processes (default: every core this process may use)")

    size = commands.add_parser("size", help="size the devices of a design file")
    size.add_argument("design")
    size.add_argument("--lut", default="build/lut")
    size.add_argument("--out", default="build")
    size.add_argument("--netlists", default="netlist")
    size.add_argument("--clamp", action="store_true",
                      help="a draft: draw each undrawable device at the nearest drawable size and take each "
                           "out-of-range lookup at the nearest legal point, say so for each, and mark it "
                           "'clamped' in the sizing, which check-sizing fails and every later step refuses")

    compensate = commands.add_parser("compensate", help="size Cc over the corners and write both forms")
    compensate.add_argument("design")
    compensate.add_argument("--stage", default="all", choices=("all", "models", "choose", "write"),
                            help="models: the loop model of every point and code (compensate/models.json); "
                                 "choose: the form and Cc, with the kick screen (compensation.json); write: "
                                 "the netlists and the compensated sizing; all: the three in turn")
    compensate.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    compensate.add_argument("--out", default="build")
    compensate.add_argument("--netlists", default="build/netlist")
    compensate.add_argument("--trim", default=None,
                            help="the trim record whose chosen codes, and the codes beside them, are modelled too")
    compensate.add_argument("--cache", default=None, help=CACHE_HELP)

    check = commands.add_parser("check-compensation",
                                help="compare the loop model with a loop-gain probe of both forms at typical")
    check.add_argument("design")
    check.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    check.add_argument("--compensation", default="build/r2r_opamp/compensation.json")
    check.add_argument("--netlists", default="build/netlist")
    check.add_argument("--out", default="build/r2r_opamp/check")

    checks = {"check-sizing": "compare the predicted ID and gm of every device with an ngspice .op",
              "check-gm-match": "compare the .op gm of the class-AB control devices M19 and M20"}
    for name, text in checks.items():
        check = commands.add_parser(name, help=text)
        check.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
        check.add_argument("--netlist", default="netlist/r2r_opamp.spice")
        check.add_argument("--out", default="build/r2r_opamp/check")
        if name == "check-sizing":
            check.add_argument("--pending", default=None,
                               help="a pending list whose miss:sizing:DEVICE rows hold known misses")

    regions = commands.add_parser("check-regions",
                                  help="hold VDS over VDSAT of the saturated devices at the phase-margin points")
    regions.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    regions.add_argument("--netlist", default="netlist/r2r_opamp.spice")
    regions.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    regions.add_argument("--out", default="build/r2r_opamp/check")
    regions.add_argument("--pending", default=None,
                         help="a pending list whose miss:regions:DEVICE rows hold known misses")
    regions.add_argument("--trim", default=None,
                         help="the record of clinch trim; margins are then judged at each point's chosen code "
                              "and the codes beside it too")
    regions.add_argument("--cache", default=None, help=CACHE_HELP)

    from . import intent, rules
    intent.add_arguments(commands.add_parser("check-layout", help="hold the guard rings and dummies of layouts "
                                             "against their groups files"))
    rules.add_arguments(commands.add_parser("check-rules", help="measure LU.b and the wide-metal spaces of layouts"))

    trim = commands.add_parser("trim", help="choose the trim code of every point and the quiescent target")
    trim.add_argument("design")
    trim.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    trim.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    trim.add_argument("--lut", default="build/lut")
    trim.add_argument("--out", default="build/r2r_opamp")
    trim.add_argument("--cache", default=None, help=CACHE_HELP)

    check = commands.add_parser("check-trim", help="hold the chosen code of every point against the best of all codes")
    check.add_argument("--trim", default="build/r2r_opamp/trim.json")
    check.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    check.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    check.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    check.add_argument("--out", default="build/r2r_opamp/check")
    check.add_argument("--cache", default=None, help=CACHE_HELP)

    bench = commands.add_parser("trim-bench", help="the sign-off benches trim and trimloop, run by signoff")
    bench.add_argument("bench", choices=("trim", "trimloop"))
    bench.add_argument("--record", default="build/r2r_opamp/trim.json")
    bench.add_argument("--sizing", default="build/r2r_opamp/compensated.json")
    bench.add_argument("--lut", default="build/lut")
    bench.add_argument("--root", default=".")

    from . import gmcm
    gmcm.add_arguments(commands.add_parser("gmcm-bench", help="sweep the input stage's Gm over the common mode; "
                                                              "the sign-off bench gmcm, or at a corner"))
    check = commands.add_parser("check-gmcm", help="hold the bench's Gm on the schematic against the .op's gm")
    check.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    check.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    check.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    check.add_argument("--out", default="build/r2r_opamp/check")
    check.add_argument("--cache", default=None, help=CACHE_HELP)
    check.add_argument("--root", default=".")

    wiring = commands.add_parser("wiring", help="sum the extracted wiring capacitance of nets of a flat netlist")
    wiring.add_argument("netlist")
    wiring.add_argument("--cell", default="r2r_opamp")
    wiring.add_argument("--nets", nargs="+", required=True)
    wiring.add_argument("--pairs", nargs="*", default=[], help="nets that should see alike wiring, as FIRST:SECOND")
    wiring.add_argument("--out", default="build/r2r_opamp/check")

    filter_ = commands.add_parser("filter", help="solve the biquad in z, choose its capacitors and switches, and "
                                                 "write its netlist and prediction")
    filter_.add_argument("design")
    filter_.add_argument("--lut", default="build/lut")
    filter_.add_argument("--out", default="build")
    filter_.add_argument("--netlists", default="build/netlist")

    from . import filterbench, fit, sine
    fit.add_arguments(commands.add_parser("fit", help="f0 and Q from the samples of a step response"))
    filterbench.add_arguments(commands.add_parser("filter-step", help="run the biquad's step bench at one corner "
                                                                      "and fit f0 and Q"))
    sine.add_arguments(commands.add_parser("filter-sine", help="run the biquad with a sine at the predicted f0 and "
                                                              "hold the phase of VOUT against H(z)"))
    filterbench.bench_add_arguments(commands.add_parser("filter-bench", help="the biquad's sign-off benches step "
                                                                            "and trim, run by signoff"))

    from . import noise
    noise.add_arguments(commands.add_parser("noise", help="predict the input-referred noise density from the sizing "
                                                          "and the tables, with the share of each device group"))
    noise.check_add_arguments(commands.add_parser("check-noise", help="hold the noise prediction against the noise "
                                                                      "bench at tt and 27 C"))

    lumped = commands.add_parser("lumped", help="the schematic's devices with the extracted capacitance between nets")
    lumped.add_argument("extracted")
    lumped.add_argument("schematic")
    lumped.add_argument("--cell", default="r2r_opamp")
    lumped.add_argument("--out", required=True)
    return top


# module and function of each command; the modules are imported only when run
COMMANDS = {
    "lut":                ("lut", "main"),
    "size":               ("size", "main"),
    "compensate":         ("compensate", "main"),
    "check-compensation": ("compensate", "check_main"),
    "check-sizing":       ("check", "main"),
    "check-gm-match":     ("check", "main"),
    "check-regions":      ("regions", "main"),
    "check-layout":       ("intent", "main"),
    "check-rules":        ("rules", "main"),
    "trim":               ("trim", "main"),
    "check-trim":         ("trim", "check_main"),
    "trim-bench":         ("trim", "bench_main"),
    "gmcm-bench":         ("gmcm", "main"),
    "check-gmcm":         ("gmcm", "check_main"),
    "wiring":             ("wiring", "main"),
    "lumped":             ("wiring", "lumped_main"),
    "filter":             ("network", "main"),
    "fit":                ("fit", "main"),
    "filter-step":        ("filterbench", "main"),
    "filter-sine":        ("sine", "main"),
    "filter-bench":       ("filterbench", "bench_main"),
    "noise":              ("noise", "main"),
    "check-noise":        ("noise", "check_main"),
}


def main(argv=None):
    args = parser().parse_args(argv)
    module, function = COMMANDS[args.command]
    try:
        return getattr(importlib.import_module(f".{module}", __package__), function)(args) or 0
    except (kit.KitError, RuntimeError, ValueError) as error:
        print(f"clinch {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
