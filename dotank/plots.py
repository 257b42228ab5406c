"""The datasheet's plots (small PNGs): the tuning curve of every corner and view, the start-up waveform."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dotank import core  # noqa: E402

STYLE = {"pre": "-", "post": "--"}
COLOR = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green", "slow_lv": "tab:purple", "fast_hv": "tab:olive"}


def tuning(sims, sz, band, path):
    """Frequency against the coarse code, fine bank all off (upper) and all on (lower), each corner and
    view, from the coarse AC tuning sweep; the band shaded. sims: {view: {corner: sim dict}}."""
    nb, nf = sz["coarse"]["bits"], sz["fine"]["units"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.axhspan(band[0], band[1], color="0.85", label="band")
    for view, corners in sims.items():
        for cn, s in corners.items():
            for k, lab in ((0, f"{view} {cn}"), (nf, None)):       # the codes swept (all in the long form)
                codes = [c for c in range(2 ** nb) if core.tag((c, k)) in s["tune"]]
                f = [s["tune"][core.tag((c, k))][0] / 1e9 for c in codes]
                ax.plot(codes, f, STYLE[view], color=COLOR[cn], lw=1, label=lab)
            cc = s["coarse"]
            ax.plot([cc, cc], [s["tune"][core.tag((cc, nf))][0] / 1e9, s["tune"][core.tag((cc, 0))][0] / 1e9],
                    color=COLOR[cn], lw=3, alpha=0.6)
    ax.set_xlabel("coarse code (fine bank all off: upper curve, all on: lower; bar: the corner's code)")
    ax.set_ylabel("f (GHz, AC)")
    ax.set_title("dco_core tuning curves (pre: solid, post: dashed)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def startup(wave, t90, amp, path):
    """The start-up transient V(P)-V(N) (tt, the coarse code, fine bank off) with 90 % of the steady
    amplitude and the time it is reached. wave: rows (t, vd) of an ngspice wrdata."""
    t = [r[0] * 1e9 for r in wave]
    v = [r[1] * 1e3 for r in wave]
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    ax.plot(t, v, lw=0.4, color="tab:blue")
    for s in (1, -1):
        ax.axhline(s * 0.9 * amp * 1e3, color="tab:red", lw=0.8, ls=":")
    ax.axvline(t90 * 1e9, color="tab:red", lw=0.8)
    ax.set_xlabel(f"t (ns); 90 % of the amplitude at {t90 * 1e9:.1f} ns")
    ax.set_ylabel("V(P)-V(N) (mV)")
    ax.set_title("dco_core start-up (tt, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
