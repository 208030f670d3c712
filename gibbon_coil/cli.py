"""gibbon-coil command."""

import argparse
import sys
from pathlib import Path

from gibbon_coil import paper, study, study_report
from gibbon_coil.geometry import ShapeError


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gibbon-coil")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="the reference paper's four models, the factor forms, the fit")
    run.add_argument("--tables", help="a data file in the format of the package's paper_tables.toml")
    run.add_argument("--out", default="build/study", help="folder for the CSV tables")
    run.add_argument("--doc", help="write the study document here")
    run.add_argument("--commit", default="with no commit named", help="the commit that the document names")
    args = parser.parse_args(argv)
    return study_command(args)


if __name__ == "__main__":
    sys.exit(main())
