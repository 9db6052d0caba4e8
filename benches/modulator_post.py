"""Post of the modulator bench: the bitstream's SNDR, then the quantizer's decisions."""

import sys

import decisions
import spectrum


def main():
    # Both run, so a failed spectrum still shows the decisions; either failure fails the post.
    failed = spectrum.main([])
    failed |= decisions.main([])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
