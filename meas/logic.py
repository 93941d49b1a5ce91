"""Mode decoder: the Icarus testbench of the RTL, its reset test, and the kit-cell decoder against the RTL."""

import dataclasses
import os
import pathlib
import re
import shutil
import subprocess

BENCH = pathlib.Path("benches/ctrl_tb.sv")
RTL = pathlib.Path("blocks/ctrl.sv")
DECK = pathlib.Path("benches/ctrl_cells.sp")
OUTPUTS = ("hg_en", "hg_enb", "lg_en", "lg_enb")
PINS = ("hg", "en")
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
MARGIN = 0.1  # of vdd, from either rail

BIT = "([01xz])"
CHECK = re.compile(rf"check hg={BIT} en={BIT} output=(\w+) got={BIT} expected={BIT} (pass|FAIL)")
RESET = re.compile(rf"reset hg={BIT} en={BIT} hg_en={BIT} hg_enb={BIT} lg_en={BIT} lg_enb={BIT} unknowns=(\d+)")
STATE = re.compile(rf"state hg=([01]) en=([01]) hg_en={BIT} hg_enb={BIT} lg_en={BIT} lg_enb={BIT}")
SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+) reset_unknowns=(\d+)")
SAMPLE = re.compile(r"\s*s(\d+)_(hg|en|hg_en|hg_enb|lg_en|lg_enb)\s*=\s*(\S+)\s*")


class LogicError(ValueError):
    pass


@dataclasses.dataclass
class Bench:
    checks: int
    failures: int
    reset_unknowns: int
    states: dict
    failed: list


# ICARUS LOG
def read_bench(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise LogicError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"{path}: empty")

    checks = failures = unknowns = 0
    states = {}
    failed = []
    floating = set()
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise LogicError(f"{path}:{number}: line after the summary: {line!r}")
        if match := CHECK.fullmatch(line):
            hg, en, output, got, want, verdict = match.groups()
            if output not in OUTPUTS or (got == want) != (verdict == "pass"):
                raise LogicError(f"{path}:{number}: garbled check: {line!r}")
            checks += 1
            if verdict == "FAIL":
                failures += 1
                failed.append(f"failed check: {output} is {got} at hg {hg}, en {en}, expected {want}")
        elif match := RESET.fullmatch(line):
            hg, en, *outputs, count = match.groups()
            if en != "0" or int(count) != sum(bit not in "01" for bit in outputs):
                raise LogicError(f"{path}:{number}: garbled reset line: {line!r}")
            unknowns += int(count)
            if hg in "xz":
                floating.add(hg)
        elif match := STATE.fullmatch(line):
            hg, en, *outputs = match.groups()
            key = (int(hg), int(en))
            if key in states:
                raise LogicError(f"{path}:{number}: state hg {hg}, en {en} printed twice")
            states[key] = dict(zip(OUTPUTS, outputs))
        elif match := SUMMARY.fullmatch(line):
            summary = tuple(int(value) for value in match.groups())
        else:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}")

    if summary is None:
        raise LogicError(f"{path}: no summary line, so the bench did not finish")
    if summary != (checks, failures, unknowns):
        raise LogicError(f"{path}: summary says {summary} (checks, failures, reset unknowns), "
                         f"the lines give {(checks, failures, unknowns)}")
    if checks == 0:
        raise LogicError(f"{path}: no check ran")
    if floating != {"x", "z"}:
        raise LogicError(f"{path}: the reset test must hold en low with hg at x and at z, "
                         f"it ran with {sorted(floating) or 'neither'}")
    if set(states) != set(STATES):
        raise LogicError(f"{path}: the RTL outputs of states {sorted(set(STATES) - set(states))} are missing")
    return Bench(checks, failures, unknowns, states, failed)


# CELL DECODER LOG
def read_samples(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise LogicError(f"{path}: missing")
    samples = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.lstrip().startswith("Error"):
            raise LogicError(f"{path}:{number}: ngspice error: {line.strip()!r}")
        match = SAMPLE.fullmatch(line)
        if not match:
            continue
        index, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LogicError(f"{path}:{number}: unreadable value {line.strip()!r}") from None
        sample = samples.setdefault(int(index), {})
        if name in sample:
            raise LogicError(f"{path}:{number}: s{index}_{name} printed twice")
        sample[name] = value

    if not samples:
        raise LogicError(f"{path}: no sample of the decoder")
    if sorted(samples) != list(range(1, max(samples) + 1)):
        raise LogicError(f"{path}: samples {sorted(samples)} are not numbered from 1 without a gap")
    for index, sample in samples.items():
        missing = [name for name in PINS + OUTPUTS if name not in sample]
        if missing:
            raise LogicError(f"{path}: sample s{index} lacks {', '.join(missing)}")
    return [samples[index] for index in sorted(samples)]


def level(volts, vdd):
    if volts >= (1 - MARGIN) * vdd:
        return "1"
    if volts <= MARGIN * vdd:
        return "0"
    return None


def compare(bench, samples, vdd):
    """Comparisons, mismatches and a note for each mismatch of the cell decoder against the RTL."""
    comparisons = mismatches = 0
    notes = []
    seen = set()
    for index, sample in enumerate(samples, 1):
        pins = {}
        for pin in PINS:
            pins[pin] = level(sample[pin], vdd)
            if pins[pin] is None:
                raise LogicError(f"sample s{index}: input {pin} at {sample[pin]:.3f} V sits between the rails")
        key = (int(pins["hg"]), int(pins["en"]))
        seen.add(key)
        for output in OUTPUTS:
            comparisons += 1
            want = bench.states[key][output]
            got = level(sample[output], vdd)
            if got != want:
                mismatches += 1
                notes.append(f"cell mismatch in sample s{index} (hg {key[0]}, en {key[1]}): {output} at "
                             f"{sample[output]:.3f} V reads {got or 'neither rail'}, the RTL gives {want}")
    if seen != set(STATES):
        raise LogicError(f"the cell run leaves out states {sorted(set(STATES) - seen)}")
    return comparisons, mismatches, notes


# RUNS
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run_bench(folder, rtl):
    for source in (BENCH, rtl):
        if not source.exists():
            raise LogicError(f"{source}: missing")
    image = folder / "ctrl_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "ctrl_tb", "-o", str(image),
                               str(BENCH), str(rtl)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    log = folder / "icarus.log"
    log.unlink(missing_ok=True)
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}:\n{ran.stderr}")


def run_cells(folder, header, netlist):
    for label, path in (("model header (SIGNOFF_HEADER or --header)", header),
                        ("cell netlist (SIGNOFF_NETLIST or --netlist)", netlist)):
        if path is None or not pathlib.Path(path).exists():
            raise LogicError(f"no {label}: {path}")
    if not DECK.exists():
        raise LogicError(f"{DECK}: missing")

    title, _, body = DECK.read_text().partition("\n")
    deck = folder / "ctrl_cells.sp"
    deck.write_text(f"{title}\n.include {pathlib.Path(header).resolve()}\n"
                    f".include {pathlib.Path(netlist).resolve()}\n{body}")
    log = folder / "cells.log"
    log.unlink(missing_ok=True)
    ran = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"ngspice exited with {ran.returncode}, see {log}")


def measure(parser):
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL)
    parser.add_argument("--logs-only", action="store_true",
                        help="judge icarus.log and cells.log already in --dir, running nothing")
    options = parser.parse_args()
    if options.vdd is None:
        raise LogicError("no supply voltage (SIGNOFF_VDD or --vdd)")

    folder = options.dir
    if not options.logs_only:
        folder.mkdir(parents=True, exist_ok=True)
        run_bench(folder, options.rtl)
        run_cells(folder, options.header, options.netlist)

    bench = read_bench(folder / "icarus.log")
    samples = read_samples(folder / "cells.log")
    comparisons, mismatches, notes = compare(bench, samples, options.vdd)
    for note in bench.failed + notes:
        print(note)
    return {
        "failures": bench.failures + mismatches,
        "reset_unknowns": bench.reset_unknowns,
        "checks": bench.checks + comparisons,
        "cell_mismatches": mismatches,
    }


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
