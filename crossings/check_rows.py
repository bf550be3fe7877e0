"""Checks that the crossings configuration judges its benches as the project does."""

import sys
import tomllib

CROSSINGS = "crossings/ifpass_crossings.toml"
PROJECT = "signoff/ifpass.toml"
LOCKED = "signoff/ifpass.limits.toml"
COMPARED = ("figure", "min", "max", "unit", "stretch", "statistic", "at")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def main():
    crossings = load(CROSSINGS)
    project = load(PROJECT)
    locked = load(LOCKED)
    problems = []

    rows = {row["name"]: row for row in locked.get("spec", []) + project.get("spec", [])}
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    run = {bench["name"] for bench in crossings.get("bench", [])}

    # benches and cells
    if crossings.get("library") != project.get("library"):
        problems.append("[library] differs from " + PROJECT)
    if crossings.get("cell") != project.get("cell"):
        problems.append("[[cell]] differs from " + PROJECT)
    if crossings.get("spice") != project.get("spice"):
        problems.append("[spice] differs from " + PROJECT)
    for bench in crossings.get("bench", []):
        if benches.get(bench["name"]) != bench:
            problems.append(f"bench {bench['name']} differs from {PROJECT}")

    # rows present are copies
    for row in crossings.get("spec", []):
        reference = rows.get(row["name"])
        if reference is None:
            problems.append(f"row {row['name']} is in no project file")
            continue
        for key in COMPARED:
            if row.get(key) != reference.get(key):
                problems.append(f"row {row['name']}: {key} is {row.get(key)!r}, "
                                f"the project has {reference.get(key)!r}")

    # rows that hold here are present
    present = {row["name"] for row in crossings.get("spec", [])}
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench in run and "corners" not in row and "samples" not in row and name not in present:
            problems.append(f"row {name} on bench {bench} is missing")

    for problem in problems:
        print(f"check_rows: {problem}")
    if problems:
        sys.exit(1)
    print(f"check_rows: {len(present)} rows of {CROSSINGS} match the project's")


if __name__ == "__main__":
    main()
