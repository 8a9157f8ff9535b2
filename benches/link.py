#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lane import BenchError as LaneError, run_lane  # noqa: E402
from reef_bench.codes import check_codes  # noqa: E402
from reef_bench.waveform import WaveformError  # noqa: E402
MODEL = ROOT / "build" / "model" / "reef_model"
COMMITTED_PARAMS = ROOT / "model" / "params" / "tt.txt"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# figures each mode must print
REQUIRED = {
    "model": ["train_done", "training_us", "lanes_trained", "eye_width_ui", "margin_ui",
              "bits_per_lane", "error_estimate_bits"],
    "logic": ["failures", "lanes_trained", "unreachable_lanes_flagged"],
    "deck": ["train_done", "lane_trained", "deskew", "trim_even", "trim_odd", "eye_width_ui",
             "threshold_even_mv", "threshold_odd_mv"],
}

# The lane deck's far-end clock rises on a data edge, as the model's deck mode assumes
CLOCK_PHASE_PS = 0.0


class BenchError(Exception):
    pass


def read_figures(text, required):
    """Figures printed as `name = value`, each finite and printed once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} = {value} is not a number")
        if not math.isfinite(number):
            raise BenchError(f"figure {name} = {value} is not finite")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return figures


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(command, log_path, cwd=ROOT):
    """Runs a command with its output in a log. Returns stdout and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} ({last}), "
                         f"see {log_path}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.stdout, cpu


def build_model(folder):
    run(["make", "-s", "model"], folder / "model_build.log")
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} was not built")


def show(text, figures, extra):
    for line in text.splitlines():
        if line.startswith("#") or line.startswith("case "):
            print(line)
    for name, value in {**figures, **extra}.items():
        print(f"{name} = {value:.6g}")


# MODES

def characterise(folder):
    """Block parameters at this corner, written into the run folder. Returns path and CPU seconds."""
    stdout, cpu = run([sys.executable, "model/characterise.py"], folder / "characterise.log")
    params = folder / "params.txt"
    if not params.is_file():
        raise BenchError(f"model/characterise.py wrote no {params}")
    return params, cpu


def deck_codes(figures):
    """Codes of the model's deck lane, checked as the transistor lane will use them."""
    if figures["train_done"] != 1 or figures["lane_trained"] != 1:
        raise BenchError("the logic did not train the deck lane on the model")
    entry = {}
    for key in ("deskew", "trim_even", "trim_odd"):
        value = figures[key]
        if value != int(value):
            raise BenchError(f"reef_model deck: {key} = {value} is not a whole code")
        entry[key] = int(value)
    entry["clock_phase_ps"] = CLOCK_PHASE_PS
    entry["threshold_even_mv"] = figures["threshold_even_mv"]
    entry["threshold_odd_mv"] = figures["threshold_odd_mv"]
    try:
        return check_codes(entry, "reef_model deck")
    except ValueError as error:
        raise BenchError(str(error)) from None


def agreement_pct(model_ui, transistor_ui):
    """Difference of two eye widths as a share of the transistors' eye."""
    if model_ui < 0 or transistor_ui < 0:
        raise BenchError("an eye width is negative")
    if transistor_ui == 0:
        return 0.0 if model_ui == 0 else 100.0
    return 100.0 * abs(model_ui - transistor_ui) / transistor_ui


def model_mode(folder):
    """Block characterisation at the corner, then the link model on its parameters."""
    params, characterise_cpu = characterise(folder)
    build_model(folder)
    stdout, model_cpu = run([str(MODEL), "run", str(params)], folder / "model_run.log")
    figures = read_figures(stdout, REQUIRED["model"])
    show(stdout, figures, {"characterise_cpu_seconds": characterise_cpu, "cpu_seconds": model_cpu})


def logic_mode(folder):
    """The self-checking logic bench on the committed typical parameters."""
    if not COMMITTED_PARAMS.is_file():
        raise BenchError(f"{COMMITTED_PARAMS} is missing (make params writes it)")
    build_model(folder)
    stdout, cpu = run([str(MODEL), "bench", str(COMMITTED_PARAMS)], folder / "logic_bench.log")
    figures = read_figures(stdout, REQUIRED["logic"])
    show(stdout, figures, {"cpu_seconds": cpu})


def lane_mode(folder):
    """The model's training at this corner, then the transistor lane on the codes that the logic
    found, and the two eye widths at the slicer input compared."""
    params, characterise_cpu = characterise(folder)
    build_model(folder)
    stdout, model_cpu = run([str(MODEL), "deck", str(params)], folder / "model_deck.log")
    deck = read_figures(stdout, REQUIRED["deck"])
    codes = deck_codes(deck)

    header = Path(environment("SIGNOFF_HEADER")).absolute()
    netlist = Path(environment("SIGNOFF_NETLIST")).absolute()
    vdd = float(environment("SIGNOFF_VDD"))
    try:
        figures = run_lane(folder, vdd, header, netlist, codes)
    except (LaneError, WaveformError, ValueError) as error:
        raise BenchError(str(error)) from None

    figures["model_eye_width_ui"] = deck["eye_width_ui"]
    figures["eye_agreement_pct"] = agreement_pct(deck["eye_width_ui"], figures["eye_width_ui"])
    for key in ("deskew", "trim_even", "trim_odd"):
        figures[key] = getattr(codes, key)
    figures["characterise_cpu_seconds"] = characterise_cpu
    figures["model_cpu_seconds"] = model_cpu
    figures["cpu_seconds"] = characterise_cpu + model_cpu + figures["lane_cpu_seconds"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


MODES = {"model": model_mode, "logic": logic_mode, "lane": lane_mode}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise BenchError(f"usage: link.py {'|'.join(MODES)}")
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    MODES[arguments[0]](folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
