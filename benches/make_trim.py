"""Find the nominal trim codes at typical and write benches/trim_codes.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from grid import TRIM_TEMP, TRIM_VDD, Bench
from siaq import trim
from siaq.testbench import CODES, local_environment, nominal_codes, write_codes


# netlists of the error_typ run that make trim starts: the extracted core and the other blocks' schematics
NETLISTS = ROOT / "build" / "signoff" / "trim" / "netlists"


def main():
    # The locked rows simulate the extracted core, so the nominal codes are found on it too.
    if not (NETLISTS / "siaq_core.spice").is_file():
        sys.exit(f"make_trim: no extracted core in {NETLISTS}; run make trim")
    sources = sorted(NETLISTS.glob("*.spice"))
    local_environment(ROOT / "build" / "trim", "tt", TRIM_TEMP, TRIM_VDD, sources)
    # the search starts from the codes on file, if any
    start = nominal_codes() if CODES.is_file() else None
    found = trim.find_trim(Bench(TRIM_VDD, TRIM_TEMP).measure, start=start)
    write_codes(found.gain_code, found.offset_code, source="the extracted core")
    print(f"gain code {found.gain_code}, offset code {found.offset_code} written to {CODES}")


if __name__ == "__main__":
    main()
