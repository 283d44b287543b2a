# ============================================================================
# environment.py                    packages of pyproject.toml installed
# ============================================================================

import re
import sys
import tomllib
from importlib import metadata
from pathlib import Path

NAME = re.compile(r"\s*([A-Za-z0-9][A-Za-z0-9._-]*)\s*(\[[^\]]*\])?\s*([<>=!~;].*)?$")


class RequirementError(Exception):
    pass


def requirements(pyproject, extras=("test",)):
    """Distribution names that pyproject lists for the project and its extras."""
    try:
        project = tomllib.loads(Path(pyproject).read_text())["project"]
    except FileNotFoundError:
        raise RequirementError(f"{pyproject}: no such file") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise RequirementError(f"{pyproject}: no [project] table can be read ({error})") from None

    specs = list(project.get("dependencies", []))
    for extra in extras:
        specs += project.get("optional-dependencies", {}).get(extra, [])

    names = []
    for spec in specs:
        match = NAME.match(spec) if isinstance(spec, str) else None
        if not match:
            raise RequirementError(f"{pyproject}: requirement {spec!r} can't be read")
        names.append(match.group(1))
    if not names:
        raise RequirementError(f"{pyproject}: lists no package")
    return names


def missing(names):
    absent = []
    for name in names:
        try:
            metadata.distribution(name)
        except metadata.PackageNotFoundError:
            absent.append(name)
    return absent


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    pyproject = argv[0] if argv else "pyproject.toml"
    try:
        absent = missing(requirements(pyproject))
    except RequirementError as error:
        print(f"environment: {error}", file=sys.stderr)
        return 2
    if absent:
        print(f"environment: {sys.prefix} lacks {', '.join(absent)}", file=sys.stderr)
        return 1
    print(f"environment: {sys.prefix} holds every package of {pyproject}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
