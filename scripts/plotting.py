"""Shared set-up of the project's plots."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401


def label(axes, xlabel, ylabel, legend=None):
    """Name the axes, place the legend and draw a light grid."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if legend:
        axes.legend(loc=legend)
    axes.grid(alpha=0.3)


def save(figure, target, source):
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} from {source}")
    return 0
