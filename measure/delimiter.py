"""Post script of the delimiter bench: rx against the one low pulse of the carrier."""

from .demod import rx_errors
from .post import figure, main


def measure(folder):
    count, missed, added = rx_errors(folder)
    if count != 1:
        raise ValueError(f"the envelope holds {count} low pulses, not the delimiter alone")
    figure("errors", missed + added)


if __name__ == "__main__":
    main(measure)
