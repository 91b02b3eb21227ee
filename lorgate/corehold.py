"""Retention leakage per bit of the core alone, its column circuits on a supply of their own."""

from lorgate import hold, waves


def measure(folder):
    return hold.measure(folder, "corehold", ("i(vcore)",))


if __name__ == "__main__":
    waves.main(measure)
