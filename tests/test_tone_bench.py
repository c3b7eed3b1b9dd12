"""Tone bench decks"""

import pytest

from conftest import ROOT, load_script

tone_bench = load_script("tone_bench")


def test_each_half_gets_the_corner_and_its_own_image():
    template = tone_bench.DECK.read_text()
    decks = {half: tone_bench.deck_text(template, "/run/header.spice", "/run/cells.spice", half)
             for half in tone_bench.HALVES}
    for half, text in decks.items():
        lines = text.splitlines()
        assert lines[0].startswith("*")
        assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
        assert f'sim_args=["./{half}.vvp"]' in text
        assert "$ROOT" not in text
        assert ".subckt alcyra " in text
        assert f"{ROOT}/build/rtl/clock.vec" in text
    assert decks["tone_a"] != decks["tone_b"]

    # The corner header alone sets the supply and the common mode
    assert ".param vdd" not in template and ".param vcm" not in template


def test_halves_join_at_the_record():
    # The record of each half must be its 512 cycles after the 160 of lead, ending inside the run
    text = tone_bench.DECK.read_text()
    stop = float(text.split("tran 1n ")[1].split("u")[0]) * 1e-6
    assert stop >= tone_bench.FIRST_EDGE + (tone_bench.LEAD + tone_bench.CYCLES) * tone_bench.PERIOD
    rules = (ROOT / "mk" / "rtl.mk").read_text()
    assert f"HALF_LEAD := {tone_bench.LEAD}" in rules
    assert 2 * tone_bench.CYCLES == 1024


@pytest.mark.parametrize("template, message", [
    ("no title\n.end\n", "title line"),
    ("* title\n.model modulator d_cosim()\n.end\n", "exactly once"),
])
def test_bad_templates_fail(template, message):
    with pytest.raises(tone_bench.BenchError, match=message):
        tone_bench.deck_text(template, "h", "n", "tone_a")


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert tone_bench.main([]) == 1
    assert "no dir" in capsys.readouterr().err
