"""Grade the mismatch bench: counts 0, 8 and 16 after a written pattern."""

from measure.column import compute_mismatch
from measure.log import main

if __name__ == "__main__":
    main(compute_mismatch)
