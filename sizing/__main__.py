"""python -m sizing [retarget | characterise | report | check | dr3 | supply | schematic | mismatch | tied]"""

import sys

from . import characterise, check, report, retarget, schematic, supply, tied

COMMANDS = {"retarget": retarget.main, "characterise": characterise.main, "report": report.main,
            "check": check.main, "dr3": check.dr3, "supply": supply.main, "schematic": schematic.main,
            "mismatch": tied.mismatch, "tied": tied.supply}


def main(argv):
    command = argv[1] if len(argv) > 1 else "report"
    if command not in COMMANDS:
        sys.exit(__doc__)
    COMMANDS[command]()


if __name__ == "__main__":
    main(sys.argv)
