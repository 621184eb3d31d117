"""Retarget both generators to the present jamgm_gm: characterise, place MZ and the widths, write, check."""

import json
import time

from . import characterise, check, design, report, schematic


def placements(fits, generators):
    """(worst Gm error, MZ fingers, vt2 widths, vt3 widths) for every characterised MZ size."""
    levels = {fits["mz_fingers"]: fits["generator"]}
    levels.update({int(fingers): samples for fingers, samples in fits["levels"].items()})
    found = []
    for fingers, samples in sorted(levels.items()):
        predictor = report.Predictor(dict(fits, generator=samples), generators)
        worst, first, second = report.place(predictor)
        found.append((worst, fingers, first, second))
        print(f"MZ {fingers} fingers: worst Gm error {100 * worst:.2f} %, vt2 wr2, wrb {first[0]:g}, {first[1]:g} um, "
              f"vt3 {second[0]:g}, {second[1]:g} um", flush=True)
    return found


def main():
    start = time.monotonic()
    schematic.main()
    fits = characterise.main(characterise.MZ_FINGERS)
    _source, generators = design.generators()
    worst, fingers, first, second = min(placements(fits, generators))
    print(f"\nkept MZ {fingers} fingers, vt2 {first}, vt3 {second}, worst {100 * worst:.2f} %\n")

    # only the kept MZ is saved, as the drawn one whose samples the report reads
    if fingers != fits["mz_fingers"]:
        fits["generator"] = fits["levels"][str(fingers)]
        fits["mz_fingers"] = fingers
    fits["levels"] = {}
    characterise.save(fits)
    schematic.SIZES.write_text(json.dumps({"mz_fingers": fingers}) + "\n")
    schematic.main()
    design.write_widths({"vt2": first, "vt3": second})

    report.main()
    check.main()
    print(f"\nretarget took {(time.monotonic() - start) / 60:.1f} min")


if __name__ == "__main__":
    main()
