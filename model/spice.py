"""ngspice runs of the model and the lane."""
import os
import pathlib
import resource
import subprocess

from model.measure import MeasurementError
from model.rawfile import read_raw

# CPU seconds of each ngspice run, printed with the figures
CPU_SECONDS = {}


class Corner:
    """The signoff corner that a command bench runs at: models, cells, supplies and its run folder."""

    def __init__(self, folder=None):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise MeasurementError(f"{missing} is not set; run the model through signoff") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", 2.5))
        self.vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", 1.2))
        self.folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR") or "build/model")
        self.folder.mkdir(parents=True, exist_ok=True)

    def models(self, seed=None):
        """The corner's model lines; with a seed, each library section's mismatch variant, drawn from it."""
        lines = []
        for line in self.header.read_text().splitlines():
            words = line.split()
            if seed is not None and words[:1] == [".option"] and any(word.startswith("seed=") for word in words):
                continue
            if seed is not None and len(words) == 3 and words[0].lower() == ".lib" and not words[2].startswith("dio"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            lines.append(line)
        if seed is not None:
            lines.append(f".option seed={seed}")
        return "\n".join(lines)


def run_ngspice(folder, deck, label="model"):
    """One ngspice run in batch mode, its output kept beside the deck, with progress lines and the CPU
    seconds that it used."""
    print(f"{label}: ngspice {deck} started", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (pathlib.Path(folder) / deck.replace(".sp", ".log")).write_text(done.stdout + done.stderr)
    print(f"{label}: ngspice {deck} ended with exit {done.returncode} after {seconds:.0f} CPU seconds", flush=True)
    CPU_SECONDS[deck.replace(".sp", "")] = seconds
    return done


# ngspice's words when gmin stepping, source stepping and its transient fallback have all failed. The
# analysis is then skipped, and a `write` that follows writes the previous plot again under the new name
# (in one front-end run at tt, ac10.raw held code 9's AC and ac17.raw code 16's).
FAILED_OPERATING_POINT = ("operating point could not be simulated", "AC operating point failed")


def refuse_failed_operating_point(log_text, deck):
    """Raise when an ngspice log says that an operating point failed, because a result written after it
    is another analysis's or an unconverged circuit's."""
    count = sum(log_text.count(words) for words in FAILED_OPERATING_POINT)
    if count:
        raise MeasurementError(f"{count} failed operating point message(s) in the log of {deck}; its results are not used")


def simulate(folder, deck, text, raws, label="model", refuse=True):
    """Write a deck, run it, and read the raw files that it writes; a failed run raises, and so does a
    failed operating point unless the caller takes the log's failures apart itself (refuse=False)."""
    folder = pathlib.Path(folder)
    raws = [raws] if isinstance(raws, str) else list(raws)
    (folder / deck).write_text(text)
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    done = run_ngspice(folder, deck, label)
    log = folder / deck.replace(".sp", ".log")
    # ngspice exits 1 when the last analysis of a chain lost its operating point; a caller that takes
    # the log's failures apart (refuse=False) gets that run, and nothing else with a non-zero exit
    failed_last = not refuse and done.returncode == 1 and any(words in log.read_text() for words in FAILED_OPERATING_POINT)
    if (done.returncode != 0 and not failed_last) or not all((folder / raw).exists() for raw in raws):
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    if refuse:
        refuse_failed_operating_point(log.read_text(), deck)
    results = [read_raw(folder / raw) for raw in raws]
    return results[0] if len(results) == 1 else results


def printed_figures(text):
    """The `name = number` lines of an ngspice log, as a dict; a line whose value does not parse raises."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name.replace("_", "").isalnum() or " " in name:
            continue
        try:
            figures[name] = float(value.split()[0].rstrip(","))
        except (ValueError, IndexError):
            raise MeasurementError(f"the printed figure {name} does not parse: {line!r}") from None
    return figures
