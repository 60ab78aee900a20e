# ==============================================================================
# eye_plot.py : eye diagram with its measured window
# ==============================================================================

import io

import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle
from PIL import Image

from . import measure

TRACE_POINTS = 97


def plot_eye(path, t, v, ui, start, stop, title, window_ui=0.45, bits=None):
    """Draw the eye of [start, stop) into a 600 x 400 PNG and return the measured eye."""
    measured = measure.eye(t, v, ui, start, stop, window_ui, bits)
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)

    # One trace a UI, 1.5 UI wide around its eye centre
    offsets = np.linspace(-0.75 * ui, 0.75 * ui, TRACE_POINTS)
    centres = start + measured.phase + ui * np.arange(int(round((stop - start) / ui)))
    centres = centres[(centres + offsets[0] >= t[0]) & (centres + offsets[-1] <= t[-1])]
    traces = [np.column_stack((offsets * 1e12, np.interp(centre + offsets, t, v) * 1e3)) for centre in centres]

    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.add_subplot()
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.25))
    axes.autoscale()

    # Window held at the best phase
    width = window_ui * ui * 1e12
    bottom, top = measured.zero_high * 1e3, measured.one_low * 1e3
    colour = "tab:green" if measured.height > 0 else "tab:red"
    axes.add_patch(Rectangle((-width / 2, min(bottom, top)), width, abs(top - bottom),
                             facecolor=colour, edgecolor=colour, alpha=0.35))
    axes.text(0, (bottom + top) / 2, f"{measured.height * 1e3:.1f} mV\nby {window_ui:g} UI",
              ha="center", va="center", fontsize=9, color="black")

    axes.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    # Hundreds of blended traces make a large PNG, so the colours are cut to
    # a 64-entry palette, which keeps the file near 30 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True)
    return measured
