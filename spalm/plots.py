import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6, 4)       # inches
DPI = 100
STYLE = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


def save(figure, path, what, source, run):
    figure.suptitle(f"{what}\n{source}, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Source": "python3 -m spalm.datasheet"})
    plt.close(figure)


def tuning(path, curves, run):
    """Frequency and tuning gain against vtune, by corner."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (vtune, frequencies, middles, gains) in curves.items():
        style = STYLE.get(corner, "-.")
        top.plot(vtune, frequencies, style, marker=".", label=corner)
        bottom.plot(middles, gains, style, marker=".", label=corner)
    top.set_ylabel("frequency (GHz)")
    bottom.set_ylabel("gain (MHz/V)")
    bottom.set_xlabel("vtune (V)")
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, path, "Frequency and tuning gain", "extracted core, tune bench", run)


def startup(path, time, tank, release, run):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * time, tank, linewidth=0.6)
    axes.axvline(1e9 * release, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate("en released", (1e9 * release, 0.95), xycoords=("data", "axes fraction"),
                  xytext=(4, 0), textcoords="offset points", fontsize=8, va="top")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("tank, differential (V)")
    axes.grid(True, alpha=0.3)
    save(figure, path, "Start-up at tt, vtune 0.7 V", "extracted core, startup bench", run)


def phase_noise(path, offsets, curves, run):
    """The estimate's terms and total against offset, in dBc/Hz."""
    figure, axes = plt.subplots(figsize=SIZE)
    for name, values in curves.items():
        total = name == "total"
        axes.semilogx(offsets, values, "-" if total else "--", marker="o", markersize=3,
                      linewidth=1.6 if total else 0.9, color="black" if total else None,
                      label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, "Phase-noise estimate at tt, vtune 0.7 V",
         "extracted core, model bench", run)


def output(path, time, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * time, 1e3 * out, linewidth=0.9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn into 100 ohm (mV)")
    axes.grid(True, alpha=0.3)
    save(figure, path, "Buffer output at tt, vtune 0.7 V", "extracted core, tune bench", run)
