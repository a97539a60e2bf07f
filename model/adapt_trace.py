"""Training trace plot of the adaptation cases.

    python3 -m model.adapt_trace FOLDER OUT --run TEXT [--cases long short]

FOLDER holds the cases' results as bench model or bench logic wrote them (NAME.json, each with its
trace); OUT is the PNG, whose title names the run.
"""
import argparse
import json
import sys
from pathlib import Path

OUTCOMES = {"more": ("^", "tab:green"), "less": ("v", "tab:red"), "equal": ("o", "tab:gray")}


class TraceError(ValueError):
    pass


def load_trace(folder, name):
    """A case's trace, its decisions in time order; a missing or empty trace raises."""
    path = Path(folder) / f"{name}.json"
    if not path.exists():
        raise TraceError(f"no result {path}")
    result = json.loads(path.read_text())
    trace = result.get("trace")
    if not trace:
        raise TraceError(f"{path} holds no trace")
    times = [step["us"] for step in trace]
    if times != sorted(times):
        raise TraceError(f"{path}: the trace is not in time order")
    return result, trace


def staircase(trace, key):
    """Times and values of one setting, held from each decision to the next."""
    return [step["us"] for step in trace], [step[key] for step in trace]


def plot(folder, cases, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(cases), figsize=(5.2 * len(cases), 6.4), sharex="col", squeeze=False)
    for column, name in enumerate(cases):
        result, trace = load_trace(folder, name)
        alpha, swing, decisions = axes[0][column], axes[1][column], axes[2][column]

        # codes at which each decision was taken
        for stage in (1, 2, 3):
            alpha.step(*staircase(trace, f"a{stage}"), where="post", label=f"alpha {stage}")
        alpha.set_ylim(-1, 32)
        alpha.set_ylabel("alpha code")
        ending = "ready" if result["ready"] else "out of reach" if result["oor"] else "time-out" if result["timeout"] else "other"
        alpha.set_title(f"{name}: {ending} at {tuple(result['codes'])}, {result['decisions']} decisions", fontsize=9)
        alpha.legend(fontsize=7, loc="upper right")

        swing.step(*staircase(trace, "sw"), where="post", color="tab:purple", label="swing code")
        swing.set_ylim(-1, 16)
        swing.set_ylabel("swing code")
        trim = swing.twinx()
        trim.step(*staircase(trace, "trim"), where="post", color="tab:orange", label="trim code")
        trim.set_ylim(-130, 130)
        trim.set_ylabel("trim code")
        lines = swing.get_legend_handles_labels()[0] + trim.get_legend_handles_labels()[0]
        swing.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="upper right")

        # each decision at its state's row
        states = list(dict.fromkeys(step["state"] for step in trace))
        for outcome, (marker, colour) in OUTCOMES.items():
            picked = [step for step in trace if step["decision"] == outcome]
            decisions.scatter([step["us"] for step in picked], [states.index(step["state"]) for step in picked],
                              marker=marker, color=colour, s=14, label=f"signal {outcome}" if outcome != "equal" else "equal")
        decisions.set_yticks(range(len(states)), states, fontsize=7)
        decisions.set_ylim(-0.7, len(states) - 0.3)
        decisions.set_xlabel("time from reset (us)")
        decisions.legend(fontsize=7, loc="lower right")
        for axis in (alpha, swing, decisions):
            axis.grid(alpha=0.3)
    figure.suptitle(f"adaptation training trace, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the traces, for the title")
    parser.add_argument("--cases", nargs="+", default=["long", "short"])
    args = parser.parse_args(argv)
    try:
        plot(args.folder, args.cases, args.out, args.run)
    except TraceError as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    print(f"trace: {', '.join(args.cases)} from {args.folder} plotted in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
