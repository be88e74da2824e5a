"""Post script of the rect bench: the loaded port at the held level nearest 10 uA."""

import os

from .port import port_figures
from .post import figure, main


def measure(folder):
    for name, value in port_figures(os.path.join(folder, "port.txt")).items():
        figure(name, value)


if __name__ == "__main__":
    main(measure)
