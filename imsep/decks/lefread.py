# ----------------------------------------------------------------------------
# lefread.py               LEF abstracts read through OpenDB
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import tempfile
from pathlib import Path

from imsep.paths import KitMissing, kit_root

DUMP = Path(__file__).resolve().with_name("lefdump.py")
MARK = "lefdump: reading "
TECH = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TIMEOUT = 300

# The LEF parser's notes on obsolete or defaulted statements are harmless.
# Every other warning from the reader means data was dropped or changed (an
# undefined layer, an unknown site, a library name read twice), so it fails.
HARMLESS = ("(LEFPARS-2001)", "(LEFPARS-2008)")


class LefError(RuntimeError):
    pass


def default_tech() -> Path:
    try:
        return kit_root() / TECH
    except KitMissing as error:
        raise LefError(f"no technology LEF: {error}") from error


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def check_inputs(tech: Path, paths: list[Path]) -> None:
    if not paths:
        raise LefError("no LEF files given")
    if not tech.is_file():
        raise LefError(f"technology LEF {tech} is missing")
    for path in paths:
        if not path.is_file():
            raise LefError(f"LEF file {path} is missing")

    # OpenDB names each library after its file, and a second library of the
    # same name is refused, so two files of one name can't be read together.
    seen = {}
    for path in paths:
        if seen.get(path.name) == path:
            raise LefError(f"LEF file {path} is given twice")
        if path.name in seen:
            raise LefError(f"LEF files {seen[path.name]} and {path} share a name, "
                           "which OpenDB can't hold as two libraries")
        seen[path.name] = path


def declared(path: Path) -> tuple[set[str], set[str]]:
    """SITE and MACRO definitions in the text, to hold against what odb read."""
    sites, macros = set(), set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0].upper() == "SITE":
            sites.add(words[1])
        elif len(words) == 2 and words[0].upper() == "MACRO":
            macros.add(words[1])
    return sites, macros


# ----------------------------------------------------------------------------
# OpenROAD run
# ----------------------------------------------------------------------------

def run_dump(tech: Path, paths: list[Path], timeout: float) -> tuple[dict, dict[str, list[str]]]:
    """The dump and the error and warning lines of the log by file."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LefError(f"openroad is not on PATH, so {names(paths)} can't be read")

    with tempfile.TemporaryDirectory(prefix="lefread-") as scratch:
        output = Path(scratch) / "dump.json"
        command = [openroad, "-python", "-exit", "-no_init", "-no_splash",
                   str(DUMP), str(output), str(tech), *map(str, paths)]
        try:
            result = subprocess.run(command, cwd=scratch, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise LefError(f"openroad did not finish reading {names(paths)} "
                           f"within {timeout:g} s") from error
        except OSError as error:
            raise LefError(f"openroad can't be started to read {names(paths)}: {error}") from error

        problems, last = scan_log(result.stdout, tech)
        if result.returncode != 0:
            status = (f"died on signal {-result.returncode}" if result.returncode < 0
                      else f"stopped with exit {result.returncode}")
            detail = problems.pop(last, None) or tail(result.stderr) or ["no message"]
            raise LefError("; ".join([f"openroad {status} while reading {last}: " + " | ".join(detail),
                                      *report(problems)]))

        failure = None
        if not output.is_file():
            failure = f"openroad wrote no dump for {names(paths)}"
        else:
            try:
                dump = json.loads(output.read_text())
            except json.JSONDecodeError as error:
                failure = f"the dump of {names(paths)} can't be parsed: {error}"
            else:
                if not (isinstance(dump, dict) and isinstance(dump.get("files"), list)
                        and isinstance(dump.get("dbu_per_micron"), int)):
                    failure = f"the dump of {names(paths)} lacks its files or units"
        if failure:
            raise LefError("; ".join([failure, *report(problems)]))
        return dump, problems


def scan_log(log: str, tech: Path) -> tuple[dict[str, list[str]], str]:
    """Error and warning lines of the log by file, and the file read last."""
    problems, current = {}, str(tech)
    for line in log.splitlines():
        if line.startswith(MARK):
            current = line[len(MARK):]
            continue
        if line.startswith("[ERROR") or (line.startswith("[WARNING")
                                         and not any(note in line for note in HARMLESS)):
            problems.setdefault(current, []).append(line.strip())
    return problems, current


def tail(text: str) -> list[str]:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1:]


def names(paths: list[Path]) -> str:
    return ", ".join(map(str, paths))


def report(problems: dict[str, list[str]]) -> list[str]:
    return [f"{path}: " + " | ".join(lines) for path, lines in problems.items()]


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_lef(paths: list[Path], tech: Path | None = None, timeout: float = TIMEOUT) -> dict:
    """Sites and macros of the LEF files, read in order after the technology
    LEF, with every length in um. A file that can't be read whole fails."""
    tech = Path(tech or default_tech()).absolute()
    paths = [Path(path).absolute() for path in paths]
    check_inputs(tech, paths)

    dump, problems = run_dump(tech, paths, timeout)
    entries = {entry.get("path"): entry for entry in dump["files"]}

    # Against the text
    for path in paths:
        entry = entries.get(str(path))
        if entry is None:
            problems.setdefault(str(path), []).append("no entry in the dump")
            continue
        read_sites = {site["name"] for site in entry["sites"]}
        read_macros = {macro["name"] for macro in entry["macros"]}
        text_sites, text_macros = declared(path)
        if not (text_sites or text_macros):
            problems.setdefault(str(path), []).append("defines no SITE or MACRO")
        elif read_sites != text_sites or read_macros != text_macros:
            lost = sorted((text_sites - read_sites) | (text_macros - read_macros))
            extra = sorted((read_sites - text_sites) | (read_macros - text_macros))
            problems.setdefault(str(path), []).append(
                f"odb read it differently from its text (not read: {', '.join(lost) or 'none'}, "
                f"not in the text: {', '.join(extra) or 'none'})")
    if problems:
        raise LefError("; ".join(report(problems)))

    # Merged by name
    sites, macros = {}, {}
    for path in paths:
        entry = entries[str(path)]
        for kind, table, items in (("SITE", sites, entry["sites"]),
                                   ("MACRO", macros, entry["macros"])):
            for item in items:
                if item["name"] in table:
                    raise LefError(f"{kind} {item['name']} is defined in both "
                                   f"{table[item['name']]['file']} and {path}")
                table[item["name"]] = {**item, "file": str(path)}

    return {"tech": str(tech),
            "dbu_per_micron": dump["dbu_per_micron"],
            "files": [str(path) for path in paths],
            "sites": sites,
            "macros": macros}
