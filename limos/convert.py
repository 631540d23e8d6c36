"""Whole-circuit conversions for the command benches: one folder and one single-threaded ngspice a run."""

import concurrent.futures
import dataclasses
import hashlib
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
RANGES = {"fine": 0, "fast": 1}
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(Error\b(?!: measure\s+cross_s\b)|ERROR\b|Fatal|error:)|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)
FIGURES = ("code", "ovf", "udf", "cmp_at_release", "ivdda_ua", "vsense_mv", "release_s")
# Conversions that two benches of one sign-off run both ask for (the full-scale search, the sweep's
# temperatures) are simulated once: the first to claim a deck's inputs runs it, the others take its log
SHARED = ROOT / "build" / "conversions"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I | re.M)


class ConversionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    temp: float
    range_name: str
    vdda: float = None  # the corner's supply when None
    fstrim: int = 0
    ptap: int = 0

    @property
    def name(self):
        supply = "" if self.vdda is None else f"_{self.vdda:g}V"
        return f"{self.range_name}_{self.temp:g}C{supply}_fs{self.fstrim}_pt{self.ptap}".replace("-", "m")


@dataclasses.dataclass
class Conversion:
    job: Job
    code: int
    ovf: int
    udf: int
    cmp_at_release: int
    cross_us: float  # ramp release to the comparator's edge; None without a crossing
    ivdda_ua: float
    vsense_mv: float
    log: Path


def header_lines(header, vdda=None):
    """The corner's header without its .temp, and with VDDA set to vdda where that is given. The corner's
    own line stands where it holds the same supply, so that a deck at the corner's supply reads alike
    whether or not the bench names it, and two benches can share its run."""
    lines = [line for line in Path(header).read_text().splitlines() if not re.match(r"\.temp\b", line.strip(), re.I)]
    if vdda is None:
        return lines
    supply = f".param vdd={vdda:g}"
    for index, line in enumerate(lines):
        if match := re.match(r"\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.I):
            try:
                same = float(match[1]) == vdda
            except ValueError:
                same = False
            lines[index] = line if same else supply
            return lines
    return lines + [supply]


def deck_body(deck, params=()):
    """A bench deck without its title and its .end, and with the given names taken off its .param lines."""
    body = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    kept = []
    for line in body:
        if re.match(r"\.end\s*$", line.strip(), re.I):
            continue
        if params and re.match(r"\.param\s", line.strip(), re.I):
            line = re.sub(rf"\s({'|'.join(params)})\s*=\s*\S+", "", line, flags=re.I)
            if re.fullmatch(r"\s*\.param\s*", line, re.I):
                continue
        kept.append(line)
    return kept


def deck_text(job, header, netlist, folder):
    """The conversion deck at one temperature, range and supply, after the corner's header."""
    if job.range_name not in RANGES:
        raise ConversionError(f"range {job.range_name!r} is not one of {', '.join(RANGES)}")
    kept = header_lines(header, job.vdda)
    body = deck_body(DECK, ("range", "fstrim", "ptap"))
    # ngspice lowers the case of a path in sim_args, so the compiled logic is linked into the folder
    logic = folder / "limos_ctrl.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build" / "rtl" / "limos_ctrl.vvp")
    body = [re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./limos_ctrl.vvp"]', line) for line in body]
    lines = [f"* LIMOS conversion {job.name}", *kept, f".temp {job.temp:g}", f".param range={RANGES[job.range_name]}",
             f".param fstrim={job.fstrim}", f".param ptap={job.ptap}"]
    lines += [f'.include "{netlist}"', *body, ".end", ""]
    return "\n".join(lines)


def parse(text, job, log):
    """The figures of a conversion's log, which simulate has checked."""
    values = printed_values(text)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ConversionError(f"{job.name}: the deck printed no {', '.join(missing)} (see {log})")
    flags = {name: int(round(values[name])) for name in ("code", "ovf", "udf", "cmp_at_release")}
    cross_us = 1e6 * (values["cross_s"] - values["release_s"]) if "cross_s" in values else None
    if cross_us is None and not (flags["ovf"] or flags["udf"]):
        raise ConversionError(f"{job.name}: no comparator edge after the release, yet no overflow (see {log})")
    return Conversion(job, cross_us=cross_us, ivdda_ua=values["ivdda_ua"], vsense_mv=values["vsense_mv"], log=log, **flags)


def check_log(text, name, log, temps=None):
    """Raise on any ngspice failure in a run's log, or on a run at another temperature."""
    if failure := FAILURE.search(text):
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise ConversionError(f"{name}: ngspice failed: {line.strip()[:160]} (see {log})")
    if temps is not None:
        found = {round(float(value), 3) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if found != {round(temp, 3) for temp in temps}:
            raise ConversionError(f"{name}: ran at {sorted(found)} C, not {', '.join(f'{temp:g}' for temp in temps)} C (see {log})")


def simulate(name, text, base, temps=None):
    """One deck in its own folder on one single-threaded ngspice; returns the folder and the log's text."""
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ConversionError(f"{name}: ngspice exit code {done.returncode} (see {log})")
    check_log(output, name, log, temps)
    return folder, output


def printed_values(text):
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


def inputs_key(text, folder):
    """A digest of all that a conversion deck simulates: its text without the title line, the content of
    every file it includes (not where it lies) and of the compiled logic it links, comment lines left out,
    so that equal keys give equal runs."""
    digest = hashlib.sha256(uncommented(INCLUDE.sub(".include", text.split("\n", 1)[1])).encode())
    for path in INCLUDE.findall(text):
        digest.update(hashlib.sha256(uncommented(Path(path).read_text(errors="replace")).encode()).digest())
    digest.update(hashlib.sha256((folder / "limos_ctrl.vvp").read_bytes()).digest())
    return digest.hexdigest()


def uncommented(text):
    """SPICE text without its comment lines, which name the bench that wrote a netlist but simulate nothing."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def owner_alive(lock):
    try:
        pid = int((lock / "pid").read_text())
    except (OSError, ValueError):
        return True  # being written: its owner has just claimed it
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def run(job, header, netlist, base, shared=SHARED, polls=3600):
    """One conversion. Where another bench of the run simulates the same inputs, its log is taken (the
    copy says so in its first line) and parsed as if this bench had run it; `polls` bounds the waits of
    half a second for another bench's run, after which this bench simulates the deck itself."""
    folder = Path(base) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(job, header, netlist, folder)
    key = inputs_key(text, folder)
    shared.mkdir(parents=True, exist_ok=True)
    done, lock = shared / f"{key}.log", shared / f"{key}.lock"
    log = folder / f"{job.name}.log"
    for _ in range(polls):
        if done.exists():
            (folder / f"{job.name}.sp").write_text(text)
            log.write_text(f"* log of an identical deck run by another bench: {done}\n" + done.read_text(errors="replace"))
            output = log.read_text(errors="replace")
            check_log(output, job.name, log, temps=[job.temp])
            return parse(output, job, log)
        try:
            lock.mkdir()
        except FileExistsError:
            if not owner_alive(lock):
                shutil.rmtree(lock, ignore_errors=True)
                continue
            time.sleep(0.5)
            continue
        try:
            (lock / "pid").write_text(str(os.getpid()))
            _, output = simulate(job.name, text, base, temps=[job.temp])
            partial = shared / f"{key}.{os.getpid()}.tmp"
            partial.write_text(output)
            partial.replace(done)
            return parse(output, job, log)
        finally:
            shutil.rmtree(lock, ignore_errors=True)
    _, output = simulate(job.name, text, base, temps=[job.temp])
    return parse(output, job, log)


def run_all(jobs, header, netlist, base, workers=None):
    """Each job in its own folder, a few at a time; any failure fails the whole set."""
    workers = workers or int(os.environ.get("LIMOS_WORKERS", "4"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, job, header, netlist, base) for job in jobs]
        return [future.result() for future in futures]


def environment_paths():
    """The header, cell netlist and run folder that signoff gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ConversionError(f"{missing.args[0]} is not set: run this bench through signoff") from None
