"""Q trim at 27 C and 3.3 V, then vtune alone retuned at the corner."""

import os

from filter_bench import Filter, environment, report, run_bench, trim


def main():
    _, _, folder = environment()
    filter_ = Filter(folder)
    try:
        report(trim(filter_, float(os.environ["SIGNOFF_VDD"])))
    finally:
        filter_.close()


if __name__ == "__main__":
    run_bench("trim", main)
