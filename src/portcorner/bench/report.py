"""reports/ring.md and its plots, from a `proof.BenchResult`."""
from __future__ import annotations

from pathlib import Path

from .. import spec
from ..report import pct, save_figure, stimulus_line, write_atomic
from . import period, proof, sensitivity
from .ring import HEADER_FINGERS, HEADER_L, HEADER_MODEL, HEADER_W, HOMOGENEOUS, NAND_GATED


def _short(library: str) -> str:
    return library.removeprefix("sky130_fd_sc_")


def _ok(flag: bool) -> str:
    return "pass" if flag else "FAIL"


def _plot_periods(result: proof.BenchResult, out: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    libs = sorted({p.library for p in result.points})
    fig, axes = plt.subplots(1, len(libs), figsize=(5.2 * len(libs), 4), squeeze=False)
    for ax, lib in zip(axes[0], libs):
        for p in [p for p in result.points if p.library == lib and p.variant == "clean"]:
            n = np.array(sorted(p.periods_ns))
            line, = ax.plot(n, [p.periods_ns[k] for k in n], "o", ms=4)
            ax.plot(n, p.slope_ns * n + p.intercept_ns, "-", lw=0.8, color=line.get_color(),
                    label=f"{p.vdd:g} V {p.temperature:g} C: {1000 * p.slope_ns:.1f} ps/stage")
        ax.set_title(f"{_short(lib)} inv_8 homogeneous ring (figure 9)", fontsize=9)
        ax.set_xlabel("stages N")
        ax.set_ylabel("period (ns)")
        ax.legend(fontsize=7)
    fig.tight_layout()
    return save_figure(fig, out)


def _plot_sensitivity(result: proof.BenchResult, out: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    libs = sorted({rs.library for rs in result.sensitivities})
    rows = sorted({(rs.gating, rs.vdd, rs.temperature) for rs in result.sensitivities})
    fig, axes = plt.subplots(len(rows), len(libs), figsize=(5.2 * len(libs), 2.1 * len(rows)),
                             squeeze=False)
    for rs in result.sensitivities:
        ax = axes[rows.index((rs.gating, rs.vdd, rs.temperature)), libs.index(rs.library)]
        for pol, marker in (("p", "s"), ("n", "o")):
            vals = rs.values(pol)
            ax.plot([t.stage for t in vals], [t.ps_per_mv for t in vals], marker + "-", ms=3,
                    label=f"{pol}MOS (spread {pct(rs.spread(pol))})")
        extra = [t for t in rs.transistors if not t.ring_driven]
        if extra:
            ax.plot([t.stage for t in extra], [t.ps_per_mv for t in extra], "x",
                    label="enable-driven " + ", ".join(f"{t.polarity}MOS" for t in extra))
        fig_no = "7" if rs.gating == HOMOGENEOUS else "3"
        ax.set_title(f"{_short(rs.library)} {rs.gating} {rs.stages}-stage ring, {rs.vdd:g} V "
                     f"{rs.temperature:g} C (figure {fig_no})", fontsize=8)
        ax.set_ylabel("dT/dVth (ps/mV)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    for ax in axes[-1]:
        ax.set_xlabel("stage", fontsize=8)
    fig.tight_layout()
    return save_figure(fig, out)


def _findings(clean: list) -> list[str]:
    """What the table says, in numbers: the worst point, and whose error it is."""
    miss = [p for p in clean if not p.sta_ok]
    worst = max(clean, key=lambda p: abs(p.error))
    model = max(abs(p.sta_ns - p.nldm_ns) / p.nldm_ns for p in clean)
    view = [(p.nldm_ns - p.slope_ns) / p.slope_ns for p in clean]
    within5 = sum(abs(p.error) <= 0.05 for p in clean)
    return [
        f"OpenSTA is within {spec.RING_STA_REL:.0%} of the ring at {len(clean) - len(miss)} of "
        f"{len(clean)} points" + (": it misses at " + ", ".join(
            f"{_short(p.library)} {p.vdd:g} V {p.temperature:g} C" for p in miss) if miss else "")
        + f", within 5 % at {within5}; the worst is {_short(worst.library)} {worst.vdd:g} V "
        f"{worst.temperature:g} C, {100 * worst.error:+.1f} %. OpenSTA's chain is within "
        f"{100 * model:.1f} % of the NLDM view (our model and the table interpolation); the "
        f"NLDM view misses the ring by {100 * min(view):+.1f} % to {100 * max(view):+.1f} %: "
        "what is left is the lumped-capacitor view's own (one pin capacitance per edge for a "
        "load whose Miller charge depends on how fast its own output moves)."]


def _before() -> dict:
    """The committed report before the driver waveform (commit BEFORE_COMMIT, linear
    ramps, pin capacitance at the grid's middle transition): {(lib, V, T): error %}, or
    {} where the history is not there."""
    import re
    import subprocess

    try:
        text = subprocess.run(["git", "show", f"{BEFORE_COMMIT}:reports/ring.md"],
                              capture_output=True, text=True, check=True,
                              cwd=Path(__file__).resolve().parent).stdout
    except (OSError, subprocess.CalledProcessError):
        return {}
    row = re.compile(r"^\| (hd|hdll) \| ([\d.]+) \| ([-\d.]+) \| [\d./]+ \| [-\d.]+ \| [-+\d.]+ \| "
                     r"[\d.]+ \| [\d.]+ \| ([-+\d.]+) % \|")
    return {(m.group(1), float(m.group(2)), float(m.group(3))): float(m.group(4))
            for m in map(row.match, text.splitlines()) if m}


#: The last commit whose tables were measured under linear ramps.
BEFORE_COMMIT = "c14bfde"


def _conventions(clean: list) -> list[str]:
    from .conventions import CONVENTIONS, WRITTEN

    before = _before()
    lines = [
        "## Pin-charge conventions",
        "",
        "Each convention measured under the driver's edges into the grid's middle load "
        "(`bench/conventions.py`), put in turn into a copy of our Liberty and timed by "
        "OpenSTA as the chain above: its error against the ring's slope, then the pin's "
        "rise / fall capacitance (fF). The written one is marked; the last column is the "
        f"committed report of commit {BEFORE_COMMIT} (linear ramps, slew window at the "
        "grid's middle transition), where it measured that point.",
        "",
        "| lib | V | C | " + " | ".join(
            f"{c}{' (written)' if c == WRITTEN and 'written' not in c else ''}" for c in CONVENTIONS)
        + " | linear ramp (before) |",
        "|---|---|---|" + "---|" * (len(CONVENTIONS) + 1),
    ]
    worst = {c: 0.0 for c in CONVENTIONS}
    for p in clean:
        cells = []
        for c in CONVENTIONS:
            rise, fall, sta = p.conventions[c]
            err = (sta - p.slope_ns) / p.slope_ns
            worst[c] = max(worst[c], abs(err))
            cells.append(f"{100 * err:+.1f} % ({1000 * rise:.2f} / {1000 * fall:.2f})")
        old = before.get((_short(p.library), p.vdd, p.temperature))
        cells.append(f"{old:+.1f} %" if old is not None else "not measured")
        lines.append(f"| {_short(p.library)} | {p.vdd:g} | {p.temperature:g} | " + " | ".join(cells) + " |")
    lines += ["", "Worst over the points: " + "; ".join(
        f"{c} {100 * w:.1f} %" for c, w in worst.items()) + ".", "",
              "CI's sample arcs against the kit's shipped tables at the tt corners, before and "
              "after the driver waveform: `reports/kit_median.md` (`bench/kit_median.py`, which "
              "fits both checkouts; `make ring` does not).", ""]
    return lines


def ring_report(result: proof.BenchResult, out: Path) -> str:
    """Write OUT and its plots beside it; return the text."""
    out = Path(out)
    periods_png = _plot_periods(result, out.with_name("ring_period.png"))
    sens_png = _plot_sensitivity(result, out.with_name("ring_sensitivity.png"))
    clean = [p for p in result.points if p.variant == "clean"]
    fault = [p for p in result.points if p.variant == "fault"]
    lines = [
        stimulus_line(), "",
        "# The ring bench: our scaled Liberty against transistor-level rings (Homogeneous Ring "
        "Oscillator with Staggered Layout for Delay Variability Characterization, sections 2.1-2.3)",
        "",
        f"Measured by `portcorner ring` (`make ring`): {result.transients} ngspice transients, "
        f"{result.ngspice_seconds / 3600:.2f} ngspice core-hours (each deck's own run): "
        f"{result.plan}.",
        "",
        "## How",
        "",
        f"- Rings of the twin `inv_8`, netlists extracted by Magic as for characterisation, "
        f"model section tt. Every stage drives the next stage and one more `inv_8` "
        f"(fanout 2); the observed stage's second load is the observing buffer, the same cell.",
        f"- Homogeneous ring (figure 4): the stages' rail is a virtual rail behind a "
        f"`{HEADER_MODEL}` header, {HEADER_FINGERS} fingers of {HEADER_W:g}/{HEADER_L:g} um; "
        f"the enable switches the header, no NAND in the ring. The simulator has no mismatch to "
        f"start the ring from its symmetric DC point, so a {period.KICK_AMPS * 1e3:g} mA, "
        f"{period.KICK_WIDTH * 1e12:g} ps current pulse pulls `n1` down at "
        f"{period.KICK_AT * 1e9:g} ns, once the rail is up.",
        f"- Period: the observed node's rising crossings of VDD/2 after the kick; "
        f"{period.SETTLE_CYCLES} crossings settle, {period.MEASURED_CYCLES} periods are timed "
        f"(counts); a timed window where the node swings less than "
        f"{period.SWING_MIN:.0%} of the rail is an error.",
        f"- Supplies {', '.join(f'{v:g}' for v in proof.RING_SUPPLIES)} V and temperatures "
        f"{', '.join(f'{t:g}' for t in proof.RING_TEMPERATURES)} C, and the box's corners "
        + ", ".join(f"{v:g} V {t:g} C" for v, t in proof.RING_EXTREMES)
        + ": no sample node of `fit` (a test holds this). Liberty for each is written by "
        "`scale` from the saved models.",
        "- Stimulus of every table (`char/stimulus.py`): the edges of a uniform fanout-4 chain "
        "of the library's `inv_1`, calibrated at each (V, T) node of the sample and "
        "interpolated between, stretched to each index slew and played at the pin; the pin "
        "capacitance is the slew-window charge at the transition the driver itself gives at "
        "that (V, T), at the grid's middle load (the conventions below).",
        f"- OpenSTA: the ring broken open into a chain of {proof.chain.CHAIN_STAGES} stages "
        f"with the same loads, input slew {proof.chain.CHAIN_INPUT_TRANSITION_NS:g} ns, the "
        f"slews propagated until two stages of one edge agree to "
        f"{proof.chain.SLEW_REPEAT_NS * 1e3:g} ps; one stage's rise plus fall is the sum of the "
        f"last two fully loaded stages' delays.",
        f"- Bounds: R^2 >= {spec.RING_R2}; OpenSTA within {spec.RING_STA_REL:.0%} of the slope; "
        f"virtual rail mean >= {1 - spec.RAIL_MARGIN:.0%} of VDD; spread <= "
        f"{spec.HOMOGENEOUS_SPREAD:.0%} homogeneous, >= {spec.NAND_SPREAD:.0%} NAND-gated.",
        "",
        "## Period against N, and OpenSTA",
        "",
        "| lib | V | C | period N=" + "/".join(str(n) for n in sorted(clean[0].periods_ns))
        + " (ns) | slope (ps) | intercept (ps) | R^2 | STA rise+fall (ps) | error | NLDM view (ps) "
          "| its error | rail mean (min) V | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for p in clean:
        per = "/".join(f"{p.periods_ns[n]:.4f}" for n in sorted(p.periods_ns))
        rail = min(p.rail_mean_v.values()), min(p.rail_min_v.values())
        ok = p.sta_ok and spec.ring_linear(p.r2) and p.rail_ok
        nldm_err = (p.nldm_ns - p.slope_ns) / p.slope_ns
        lines.append(f"| {_short(p.library)} | {p.vdd:g} | {p.temperature:g} | {per} | "
                     f"{1000 * p.slope_ns:.1f} | {1000 * p.intercept_ns:+.1f} | {p.r2:.6f} | "
                     f"{1000 * p.sta_ns:.1f} | {100 * p.error:+.1f} % | {1000 * p.nldm_ns:.1f} | "
                     f"{100 * nldm_err:+.1f} % | {rail[0]:.4f} ({rail[1]:.4f}) | {_ok(ok)} |")
    lines += ["", *_findings(clean)]
    lines += [
        "",
        "The NLDM view (`bench/stage_repeat.py`, `decks/stage_repeat.sp`) is one stage in "
        "ngspice with the driver's edges at its input (as every table is measured) and, at "
        "its output, a capacitor of the two "
        "pin capacitances our Liberty states, each edge's output slew fed back as the other "
        f"edge's input edge ({proof.stage_repeat.ITERATIONS} rounds): a perfect table lookup. "
        "OpenSTA against it is our model's error; it against the ring is the lumped-capacitor "
        "view's own.",
        "",
        "Where the difference is: the observed stage of the longest ring against the chain "
        "(ps; slews measured between the header's slew thresholds, OpenSTA's library slews "
        "times `slew_derate_from_library`).",
        "",
        "| lib | V | C | ring rise / fall | STA rise / fall | NLDM view rise / fall | ring rise / fall slew "
        "| STA rise / fall slew |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for p in clean:
        lines.append(f"| {_short(p.library)} | {p.vdd:g} | {p.temperature:g} | "
                     f"{1000 * p.ring_rise_ns:.1f} / {1000 * p.ring_fall_ns:.1f} | "
                     f"{1000 * p.sta_rise_ns:.1f} / {1000 * p.sta_fall_ns:.1f} | "
                     f"{1000 * p.nldm_rise_ns:.1f} / {1000 * p.nldm_fall_ns:.1f} | "
                     f"{1000 * p.ring_rise_slew_ns:.1f} / {1000 * p.ring_fall_slew_ns:.1f} | "
                     f"{1000 * p.sta_rise_slew_ns * p.slew_derate:.1f} / "
                     f"{1000 * p.sta_fall_slew_ns * p.slew_derate:.1f} |")
    lines += ["", *_conventions(clean)]
    lines += [
        "",
        f"## The planted fault: every nMOS of `inv_8` {proof.FAULT_LENGTH_FACTOR:g}x as long",
        "",
        "Clean Liberty in OpenSTA against the faulty rings; the check must fail by value.",
        "",
        "| lib | V | C | slope (ps) | STA rise+fall (ps) | error | check |",
        "|---|---|---|---|---|---|---|",
    ]
    for p in fault:
        lines.append(f"| {_short(p.library)} | {p.vdd:g} | {p.temperature:g} | "
                     f"{1000 * p.slope_ns:.1f} | {1000 * p.sta_ns:.1f} | {100 * p.error:+.1f} % | "
                     f"{'fails (caught)' if not p.sta_ok else 'PASSES (missed)'} |")
    lines += [
        "",
        "## Threshold sensitivities (eq. 1)",
        "",
        f"Each transistor's threshold moved by +/-{1000 * proof.SHIFT_V:g} mV by a DC source in "
        "series with its gates (a transistor: one instance's devices of one polarity on one "
        "gate pin; inv_8's fingers are one nMOS and one pMOS), one transient each, central "
        "differences. dT/dVth of the period in ps/mV per stage (the transistor the ring "
        "drives); spread = (max - min) / mean over the stages.",
        "",
    ]
    for rs in result.sensitivities:
        bound = (spec.homogeneous_enough if rs.gating == HOMOGENEOUS else spec.nand_inhomogeneous)
        stages = range(1, rs.stages + 1)
        lines += [f"**{_short(rs.library)} {rs.gating}, {rs.stages} stages, {rs.vdd:g} V "
                  f"{rs.temperature:g} C** (period {rs.period_ns:.4f} ns)", "",
                  "| | " + " | ".join(str(s) for s in stages) + " | spread | result |",
                  "|---|" + "---|" * (rs.stages + 2)]
        for pol in ("n", "p"):
            by = {t.stage: t.ps_per_mv for t in rs.values(pol)}
            sp = rs.spread(pol)
            lines.append(f"| {pol}MOS | " + " | ".join(f"{by[s]:.4f}" for s in stages)
                         + f" | {pct(sp)} | {_ok(bound(sp))} |")
        lines.append("")
        extra = [t for t in rs.transistors if not t.ring_driven]
        if extra:
            lines.append("Enable-driven transistors of stage 1: " + ", ".join(
                f"{t.pin} {t.polarity}MOS {t.ps_per_mv:.4f}" for t in extra) + " ps/mV. ")
        lines.append("Every transistor of a polarity moved at once: " + "; ".join(
            f"{pol}MOS {rs.whole[pol]:.4f} ps/mV (the per-transistor values sum to "
            f"{rs.summed(pol):.4f})" for pol in ("n", "p")) + ".")
        lines.append("")
    lines += [f"Plots: `{periods_png.name}` (period against N), `{sens_png.name}` (per stage, "
              "figures 3 and 7).", ""]
    text = "\n".join(lines)
    write_atomic(out, text)
    return text
