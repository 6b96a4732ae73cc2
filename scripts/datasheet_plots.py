"""Draw the datasheet's curves from a sign-off run of signoff/armox.toml."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def results(spec, corner, run):
    path = spec / "model" / corner / run / "run.log"
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: {path} is missing")
    return model.parse_results(path.read_text())


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/armox/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec = pathlib.Path(args.spec)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # fine-range transfer from the model's INL sweep
    fig, axis = figure()
    for corner in CORNERS:
        sweep = results(spec, corner, "inl")
        baseline = sweep[0]["volts"]
        axis.plot([(r["volts"] - baseline) * 1e3 for r in sweep[1:]], [r["code"] for r in sweep[1:]],
                  ".", markersize=2.5, label=corner)
    axis.set_xlabel("change from the tracked 0.35 V baseline (mV)")
    axis.set_ylabel("fine code")
    axis.set_title("Fine-range transfer, model", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "plot_transfer.png")

    # tracking residue against baseline
    fig, axis = figure()
    for corner in CORNERS:
        sweep = results(spec, corner, "residue")
        axis.plot([r["volts"] for r in sweep], [r["code"] for r in sweep], ".-", markersize=3, linewidth=0.6,
                  label=corner)
    axis.axhline(40, color="k", linewidth=0.8, linestyle="--")
    axis.set_ylim(0, 45)
    axis.set_xlabel("sensor baseline (V)")
    axis.set_ylabel("zero-change fine code")
    axis.set_title("Tracking residue over 96 baselines, model", fontsize=9)
    axis.legend(fontsize=7, ncol=5, loc="lower center")
    save(fig, out / "plot_residue.png")

    # INL over the fine range's full ramp
    fig, axis = figure()
    for corner in CORNERS:
        sweep = results(spec, corner, "inl")
        baseline = sweep[0]["volts"]
        points = sweep[1:]
        levels = [(sum(r["volts"] for r in points[k:k + 8]) / 8 - baseline) for k in range(0, len(points), 8)]
        means = [sum(r["code"] for r in points[k:k + 8]) / 8 for k in range(0, len(points), 8)]
        axis.plot(means, model.inl(levels, means), ".-", markersize=3, linewidth=0.6, label=corner)
    axis.set_xlabel("fine code")
    axis.set_ylabel("INL (LSB)")
    axis.set_ylim(-1.5, 1.5)
    for limit in (-1, 1):
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axis.set_title("Fine-range INL against the best-fit line, model", fontsize=9)
    axis.legend(fontsize=7, ncol=5, loc="lower center")
    save(fig, out / "plot_inl.png")

    # noise at ss_hot, referred to the sensor
    path = spec / "noise" / "ss_hot" / "run.log"
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: {path} is missing")
    names = [("az_uv", "AZ, preamp1"), ("az2_uv", "AZ, preamp2"), ("sens_uv", "sensor sampling"),
             ("conv_uv", "crossing"), ("noise_uv", "total")]
    figures = model.read_values(path.read_text(), [name for name, _ in names])
    fig, axis = figure()
    axis.barh([label for _, label in names], [figures[name] for name, _ in names], color="#4060a0")
    axis.axvline(120, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("uV rms at the sensor (.noise estimate)")
    axis.set_title("Comparator noise at ss_hot, core extracted", fontsize=9)
    save(fig, out / "plot_noise.png")


if __name__ == "__main__":
    main()
