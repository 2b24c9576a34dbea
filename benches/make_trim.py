"""Find the nominal trim codes at typical and write benches/trim_codes.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from grid import TRIM_TEMP, TRIM_VDD, Bench
from siaq import trim
from siaq.testbench import CODES, local_environment, write_codes


def main():
    local_environment(ROOT / "build" / "trim", "tt", TRIM_TEMP, TRIM_VDD)
    found = trim.find_trim(Bench(TRIM_VDD, TRIM_TEMP).measure)
    write_codes(found.gain_code, found.offset_code)
    print(f"gain code {found.gain_code}, offset code {found.offset_code} written to {CODES}")


if __name__ == "__main__":
    main()
