"""gibbon-coil command."""

import argparse
import sys
from pathlib import Path

from gibbon_coil import paper, study, study_report
from gibbon_coil.geometry import ShapeError, square_spiral

UM = 1e-6


def study_command(args):
    source = Path(args.tables) if args.tables else paper.DATA
    try:
        tables = paper.load(source)
        results = study_report.run(tables)
    except paper.PaperError as error:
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


def pi_command(args):
    from gibbon_coil import pi_report, pimodel, stack

    try:
        spiral = square_spiral(args.dout * UM, args.turns, args.width * UM, args.space * UM)
        corners = pimodel.spec_corners(args.spec)
        if args.corner not in corners:
            raise pimodel.PiError(f"unknown corner {args.corner!r}; {args.spec} has {', '.join(corners)}")
        stack_values = stack.read(args.kit)
        model, fitted = study.factors_for(paper.load(), args.model)
        pi = pimodel.build(spiral, stack_values, corners[args.corner], model, study.factors_of(fitted.factors_um))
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
            Path(args.doc).write_text(pi_report.doc_text(pi, found, stack_values, corners, args.commit, command))
            print(f"pi: wrote {args.doc}")
    except OSError as error:
        print(f"gibbon-coil pi: cannot write: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gibbon-coil")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="the reference paper's four models, the factor forms, the fit")
    run.add_argument("--tables", help="a data file in the format of the package's paper_tables.toml")
    run.add_argument("--out", default="build/study", help="folder for the CSV tables")
    run.add_argument("--doc", help="write the study document here")
    run.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    pi = commands.add_parser("pi", help="the lumped pi model of a met5 spiral: table, SPICE, Touchstone, Q plot")
    pi.add_argument("--dout", type=float, required=True, help="outer diameter, um")
    pi.add_argument("--turns", type=float, required=True, help="turns, in whole quarters")
    pi.add_argument("--width", type=float, required=True, help="track width, um")
    pi.add_argument("--space", type=float, required=True, help="spacing between turns, um")
    pi.add_argument("--corner", default="tt", help="a corner of the specification (default tt)")
    pi.add_argument("--model", help="MW, MC, J or A, with its fitted factors (default: the study's chosen model)")
    pi.add_argument("--spec", default="signoff/coilpad.limits.toml", help="the specification that names the corners")
    pi.add_argument("--kit", default="sky130", help="the kit whose stack is read under PDK_ROOT")
    pi.add_argument("--out", default="build/pi", help="folder for the subcircuit, Touchstone file and plot")
    pi.add_argument("--doc", help="write the pi model's document here")
    pi.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    args = parser.parse_args(argv)
    return study_command(args) if args.command == "study" else pi_command(args)


if __name__ == "__main__":
    sys.exit(main())
