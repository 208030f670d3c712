"""gibbon-coil command."""

import argparse
import sys
from pathlib import Path

from gibbon_coil import paper, study, study_report
from gibbon_coil.geometry import LEAD_LENGTH, ShapeError, square_spiral

UM = 1e-6
LEAD_UM = LEAD_LENGTH / UM


def study_command(args):
    from gibbon_coil import greenhouse, stack

    source = Path(args.tables) if args.tables else paper.DATA
    try:
        tables = paper.load(source)
        metals = greenhouse.layers(stack.read(args.kit))
        results = study_report.run(tables, metals)
    except (paper.PaperError, stack.StackError) as error:
        print(f"gibbon-coil study: {error}", file=sys.stderr)
        return 1
    except (study.StudyError, ShapeError) as error:
        print(f"gibbon-coil study: {source}: {error}", file=sys.stderr)
        return 1

    # Write every table, converged or not, so that a failed fit can be read
    study_report.write_csv(results, Path(args.out))
    study_report.print_results(results)
    print(f"\nstudy: tables in {args.out}/")
    if args.doc:
        Path(args.doc).write_text(study_report.doc_text(results, args.commit))
        print(f"study: wrote {args.doc}")

    failures = study_report.unconverged(results)
    for line in failures:
        print(f"gibbon-coil study: {line}", file=sys.stderr)
    return 1 if failures else 0


def factors_named(form, model):
    """The factors of `model` in one of pimodel.FACTOR_FORMS."""
    from gibbon_coil import models, pimodel

    if form == "none":
        return models.Factors()
    if form == "fitted":
        return study.factors_of(study.factors_for(paper.load(), model)[1].factors_um)
    if form == "paper":
        return study.factors_of(paper.load().table5[model])
    raise pimodel.PiError(f"unknown --factors {form!r}; the forms are {', '.join(pimodel.FACTOR_FORMS)}")


def pi_command(args):
    from gibbon_coil import greenhouse, pi_report, pimodel, stack

    try:
        spiral = square_spiral(args.dout * UM, args.turns, args.width * UM, args.space * UM)
        corners = pimodel.spec_corners(args.spec)
        if args.corner not in corners:
            raise pimodel.PiError(f"unknown corner {args.corner!r}; {args.spec} has {', '.join(corners)}")
        stack_values = stack.read(args.kit)
        if args.model is None:
            model = study.chosen_closed_form(study.range_agreement(greenhouse.layers(stack_values)))
        else:
            model = study.model_named(args.model)
        args.factors = args.factors.lower()
        factors = factors_named(args.factors, model)
        pi = pimodel.build(spiral, stack_values, corners[args.corner], model, factors, args.factors, args.lead * UM)
        found = pimodel.figures(pi)
    except (ShapeError, pimodel.PiError, stack.StackError, study.StudyError, paper.PaperError) as error:
        print(f"gibbon-coil pi: {error}", file=sys.stderr)
        return 1
    print(pi_report.table_text(pi, found, stack_values))
    try:
        written = pi_report.write_outputs(pi, found, args.out)
        print(f"\npi: wrote {', '.join(str(path) for path in written)}")
        if args.doc:
            command = (f"gibbon-coil pi --dout {args.dout:g} --turns {args.turns:g} --width {args.width:g} "
                       f"--space {args.space:g} --corner {args.corner}")

            # Name every option that moves Ls
            if args.model is not None:
                command += f" --model {model}"
            if args.factors != "none":
                command += f" --factors {args.factors}"
            if args.lead != LEAD_UM:
                command += f" --lead {args.lead:g}"
            Path(args.doc).write_text(pi_report.doc_text(pi, found, stack_values, corners, args.commit, command))
            print(f"pi: wrote {args.doc}")
    except OSError as error:
        print(f"gibbon-coil pi: cannot write: {error}", file=sys.stderr)
        return 1
    return 0


def topology_command(args):
    import os

    from gibbon_coil import greenhouse, stack, topology, topology_report

    grid = topology_report.FORMS[args.form]
    try:
        corners = topology.spec_corners(args.spec)
        limits = topology.spec_limits(args.spec)
        stack_values = stack.read(args.kit)
        materials = stack.resistor_materials(args.kit)
        model = study.chosen_closed_form(study.range_agreement(greenhouse.layers(stack_values)))
        if not Path(args.extracted).is_file():
            raise topology.TopologyError(f"missing extraction: {args.extracted} (run make extract)")
        settings = topology.Settings(Path(args.out), Path(args.extracted),
                                     os.environ.get("PDK_ROOT") or "", model, args.workers or os.cpu_count() or 1)
        if not settings.pdk_root:
            raise topology.TopologyError("PDK_ROOT is not set: the decks include the kit's models under it")
        topology.clean(settings.out)
        results = topology_report.run(grid, settings, materials, corners, limits)
    except (topology.TopologyError, stack.StackError, study.StudyError, ShapeError) as error:
        print(f"gibbon-coil topology: {error}", file=sys.stderr)
        return 1
    topology_report.print_results(results)
    try:
        written = topology_report.write_csv(results, args.out)
        print(f"\ntopology: wrote {', '.join(str(path) for path in written)}")
        if args.doc:
            Path(args.doc).write_text(topology_report.doc_text(results, args.commit, grid, materials))
            print(f"topology: wrote {args.doc}")
    except OSError as error:
        print(f"gibbon-coil topology: cannot write: {error}", file=sys.stderr)
        return 1
    return 0


def size_command(args):
    import os

    from gibbon_coil import greenhouse, pimodel, size, stack, topology

    try:
        corners = topology.spec_corners(args.spec)
        limits = topology.spec_limits(args.spec)
        stack_values = stack.read(args.kit)
        model = study.chosen_closed_form(study.range_agreement(greenhouse.layers(stack_values)))
        settings = size.Settings(Path(args.out), Path(args.extracted), os.environ.get("PDK_ROOT") or "", model,
                                 args.workers or os.cpu_count() or 1)
        if not settings.pdk_root:
            raise size.SizeError("PDK_ROOT is not set: the decks include the kit's models under it")
        size.cells_text(settings.extracted)

        # Remove the last run's output first, so that a failed run leaves none for signoff to compare
        (settings.out / "spiral.toml").unlink(missing_ok=True)
        topology.clean(settings.out)
        result = size.run(settings, size.Grid(), corners, limits, stack_values)
    except (size.SizeError, topology.TopologyError, pimodel.PiError, stack.StackError, study.StudyError,
            ShapeError) as error:
        print(f"gibbon-coil size: {error}", file=sys.stderr)
        return 1
    print("\n".join(size.summary_lines(result)))
    try:
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "spiral.toml").write_text(size.toml_text(result))
        tt = result.pis.get("tt", next(iter(result.pis.values())))
        (out / "spiral_pi.spice").write_text(pimodel.spice_text(tt))
        print(f"size: wrote {out / 'spiral.toml'} and {out / 'spiral_pi.spice'}")
        if args.doc:
            from gibbon_coil import size_report

            written = size_report.write_doc(result, Path(args.doc), args.commit)
            print(f"size: wrote {', '.join(str(path) for path in written)}")
    except OSError as error:
        print(f"gibbon-coil size: cannot write: {error}", file=sys.stderr)
        return 1
    return 0


def esd_check_command(args):
    import os

    from gibbon_coil import esd, stack

    try:
        report = esd.check(args.netlist, args.kit, os.environ.get("PDK_ROOT") or esd.PDK_ROOT, args.spec)
    except (esd.EsdError, stack.StackError) as error:
        print(f"gibbon-coil esd-check: {error}", file=sys.stderr)
        return 2
    print("\n".join(esd.report_lines(report)))
    return 0 if report.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gibbon-coil")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="the reference paper's four models, the factor forms, the fit")
    run.add_argument("--tables", help="a data file in the format of the package's paper_tables.toml")
    run.add_argument("--out", default="build/study", help="folder for the CSV tables")
    run.add_argument("--kit", default="sky130", help="the kit whose metals the Greenhouse sum takes, read under "
                     "PDK_ROOT")
    run.add_argument("--doc", help="write the study document here")
    run.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    pi = commands.add_parser("pi", help="the lumped pi model of a met5 spiral: table, SPICE, Touchstone, Q plot")
    pi.add_argument("--dout", type=float, required=True, help="outer diameter, um")
    pi.add_argument("--turns", type=float, required=True, help="turns, in whole quarters")
    pi.add_argument("--width", type=float, required=True, help="track width, um")
    pi.add_argument("--space", type=float, required=True, help="spacing between turns, um")
    pi.add_argument("--corner", default="tt", help="a corner of the specification (default tt)")
    pi.add_argument("--model", help="MW, MC, J or A, in any case (default: the study's chosen closed form)")
    pi.add_argument("--factors", default="none", help="none, fitted or paper: the adjustment factors that Ls takes "
                    "(default none)")
    pi.add_argument("--lead", type=float, default=LEAD_UM, help="length of each lead beyond the spiral's edge, um "
                    f"(default {LEAD_UM:g})")
    pi.add_argument("--spec", default="signoff/coilpad.limits.toml", help="the specification that names the corners")
    pi.add_argument("--kit", default="sky130", help="the kit whose stack is read under PDK_ROOT")
    pi.add_argument("--out", default="build/pi", help="folder for the subcircuit, Touchstone file and plot")
    pi.add_argument("--doc", help="write the pi model's document here")
    pi.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    topology = commands.add_parser("topology", help="where the spiral and the termination go, on the extracted mux")
    topology.add_argument("--form", choices=("full", "short"), default="full",
                          help="full: every arrangement, the windows and the variants; short: the termination "
                          "spiral on a coarse grid (default full)")
    topology.add_argument("--extracted", default="build/extracted/tgmux2.spice", help="the extracted tgmux2")
    topology.add_argument("--spec", default="signoff/coilpad.limits.toml", help="the specification: corners and rows")
    topology.add_argument("--kit", default="sky130", help="the kit read under PDK_ROOT")
    topology.add_argument("--workers", type=int, help="ngspice runs at once (default: the machine's cores)")
    topology.add_argument("--out", default="build/topology", help="folder for the decks and the CSV tables")
    topology.add_argument("--doc", help="write the study's document here")
    topology.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    sizing = commands.add_parser("size", help="the spiral's shape on the extracted padesd and tgmux2")
    sizing.add_argument("--extracted", default="build/extracted", help="the folder of padesd.spice and tgmux2.spice")
    sizing.add_argument("--spec", default="signoff/coilpad.limits.toml", help="the specification: corners and rows")
    sizing.add_argument("--kit", default="sky130", help="the kit read under PDK_ROOT")
    sizing.add_argument("--workers", type=int, help="ngspice runs and screening processes at once (default: the "
                        "machine's cores)")
    sizing.add_argument("--out", default="build/size", help="folder for the decks, spiral.toml and spiral_pi.spice")
    sizing.add_argument("--doc", help="write the sizing's document here, and its plot beside it")
    sizing.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    esd_check = commands.add_parser("esd-check", help="the ESD sizing rule of padesd: the four zap paths against "
                                    "their limits, and the current budgets of the diodes and the clamp")
    esd_check.add_argument("netlist", help="the xschem netlist of padesd")
    esd_check.add_argument("--spec", default="signoff/coilpad.limits.toml",
                           help="the specification whose hbm_peak row limits the pad voltage")
    esd_check.add_argument("--kit", default="sky130", help="the kit whose model cards are read under PDK_ROOT "
                           "(default /opt/pdk)")
    args = parser.parse_args(argv)
    commands_run = {"study": study_command, "pi": pi_command, "topology": topology_command,
                    "size": size_command, "esd-check": esd_check_command}
    return commands_run[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
