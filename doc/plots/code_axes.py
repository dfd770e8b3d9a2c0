"""Common finish of the datasheet's curves against CODE."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def figure_against_code():
    return plt.subplots(figsize=(5, 3.4), dpi=100)


def save(figure, axes, ylabel, title, output, default_code=True):
    if default_code:
        axes.axvline(5, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("CODE")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
