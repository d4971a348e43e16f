"""The sitvane command."""

import sys

from sitvane import bias, characterise, passives, predict, size

COMMANDS = {"bias": bias.main, "characterise": characterise.main, "passives": passives.main, "predict": predict.main,
            "size": size.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: sitvane {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])
