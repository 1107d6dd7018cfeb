import json
import re
from pathlib import Path

import pytest

from almar.blocks.amplifier import NODESET_NETS, nodeset_fit, nodeset_lines, nodeset_value, signoff_corners

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["op.sp", "openloop.sp", "cmloop.sp", "step.sp", "cmstep.sp", "psrr.sp", "cmrr.sp", "noise.sp"]
CORNERS = signoff_corners(ROOT / "signoff" / "amplifier.limits.toml")
ESTIMATE = json.loads((ROOT / "design" / "amplifier.json").read_text())["estimate"]
REACH_V = 0.150


def nodeset_block(path):
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".nodeset")]
    if len(starts) != 1:
        pytest.fail(f"{path}: {len(starts)} .nodeset blocks, not one")
    block = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        block.append(line)
    return block


@pytest.mark.parametrize("bench", BENCHES)
def test_block_matches_the_estimate(bench):
    assert nodeset_block(ROOT / "benches" / "amplifier" / bench) == nodeset_lines(ESTIMATE, CORNERS)


def test_fit_within_reach_of_the_estimate():
    fits = nodeset_fit(ESTIMATE, CORNERS)
    for net in NODESET_NETS:
        for corner in CORNERS:
            error = nodeset_value(fits[net], corner.vdd) - ESTIMATE[corner.name][net]
            assert abs(error) <= REACH_V, (net, corner.name, error)


def test_deck_without_a_block_fails(tmp_path):
    deck = tmp_path / "op.sp"
    text = (ROOT / "benches" / "amplifier" / "op.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith((".nodeset", "+"))))
    with pytest.raises(pytest.fail.Exception, match="0 .nodeset blocks"):
        nodeset_block(deck)


def test_stale_block_differs(tmp_path):
    source = ROOT / "benches" / "amplifier" / "op.sp"
    line = nodeset_block(source)[1]
    stale = re.sub(r"\{(-?\d+\.\d+)", lambda match: f"{{{float(match.group(1)) + 0.001:.3f}", line, count=1)
    assert stale != line
    deck = tmp_path / "op.sp"
    deck.write_text(source.read_text().replace(line, stale))
    assert nodeset_block(deck) != nodeset_lines(ESTIMATE, CORNERS)
