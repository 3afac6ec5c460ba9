from contextlib import contextmanager


@contextmanager
def figure(path, title, height=3.2):
    """A 6-inch wide figure, saved to path with its title and legend on leaving."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing, axes = plt.subplots(figsize=(6, height), dpi=100)
    try:
        yield axes
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=7)
        drawing.tight_layout()
        drawing.savefig(path)
    finally:
        plt.close(drawing)
