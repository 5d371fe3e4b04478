import sys
from pathlib import Path

from litos import corners

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ROOT / "benches" / "crossings.toml"

sys.path.insert(0, str(ROOT / "tests"))
import blockrun  # noqa: E402


def block_decks():
    return sorted((ROOT / "tests" / "cases").glob("*_tb.sp"))


def add_corners(table):
    for name, corner in table.items():
        blockrun.CORNERS[name] = {
            "sections": {"mos": corner["mos"], "res": corner["res"], "cap": corner["cap"]},
            "params": {"vin": corner["vin"], "vlogic": corner["vlogic"]},
            "temp": corner["temp"],
        }


def main():
    table = corners.load(CROSSINGS)
    add_corners(table)
    decks = block_decks()
    if not decks:
        print("no block decks in tests/cases", file=sys.stderr)
        return 1

    failed = 0
    for deck in decks:
        for name in table:
            try:
                figures = blockrun.run(deck, name)
            except blockrun.BlockRunError as error:
                print(f"{deck.stem} at {name}: failed, {str(error).splitlines()[0]}")
                failed += 1
                continue
            shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
            print(f"{deck.stem} at {name}: {shown}")
    print(f"block decks: {len(decks) * len(table) - failed} ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
