import argparse
import sys

from ..linearity import endpoint_linearity, order_by_code
from .common import report, run_plot


def measure():
    plot = run_plot("linearity.raw")
    currents = order_by_code(plot["code"], plot["ipad"])
    result = endpoint_linearity(currents)
    dnl, dnl_code = result.worst_dnl()
    inl, inl_code = result.worst_inl()
    figures = {
        "dnl_lsb": abs(dnl),
        "inl_lsb": abs(inl),
        "dnl_signed_lsb": dnl,
        "dnl_code": dnl_code,
        "inl_signed_lsb": inl,
        "inl_code": inl_code,
        "lsb_ua": result.lsb * 1e6,
    }
    return figures, []


def main(argv=None):
    argparse.ArgumentParser(prog="linearity").parse_args(argv)
    return report("linearity", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
