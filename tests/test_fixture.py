"""Known answers for the command benches' fixture: the output load, the HD3 input level and the counter's vectors."""

import pytest

from benches import common, hd3
from ladder import spice


def loads(text):
    return [line.split()[-1] for line in text.split("\n") if line.startswith(("cloadp ", "cloadn "))]


def test_load_is_two_picofarad_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CLOAD", raising=False)
    assert loads(common.fixture(6)) == ["2p", "2p"]


@pytest.mark.parametrize("word", ["1.5p", "2.5p", "2500f"])
def test_load_from_the_bench_parameter(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_CLOAD", word)
    assert loads(common.fixture(6)) == [word, word]


@pytest.mark.parametrize("word", ["", "2q", "pf", "-1p", "0", "1", "200p"])
def test_garbled_or_absurd_load_fails(monkeypatch, word):
    # 1 is one farad, far beyond any load the filter drives
    monkeypatch.setenv("SIGNOFF_CLOAD", word)
    with pytest.raises(spice.SimulationError):
        common.fixture(6)


@pytest.mark.parametrize("word", ["abc", "", "0", "-200", "1001", "nan"])
def test_hd3_refuses_a_bad_level(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_MVPP", word)
    with pytest.raises(SystemExit) as stopped:
        hd3.main([])
    assert stopped.value.code == 2


@pytest.mark.parametrize("environment, argv, amplitude", [(None, [], "0.05"), ("400", [], "0.1"), ("400", ["--mvpp", "120"], "0.03")])
def test_hd3_drives_a_quarter_of_the_level_on_each_side(monkeypatch, tmp_path, environment, argv, amplitude):
    if environment is None:
        monkeypatch.delenv("SIGNOFF_MVPP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MVPP", environment)
    monkeypatch.setattr(common, "trimmed_code", lambda *args: {"code": 6})
    monkeypatch.setattr(common, "folder", lambda name: tmp_path)
    monkeypatch.setattr(common, "head", lambda title: f"* {title}\n")
    decks = []

    def run(deck, *args, **keywords):
        decks.append(deck)
        raise spice.SimulationError("the deck is only read here")

    monkeypatch.setattr(spice, "run", run)
    assert hd3.main(argv) == 1
    sources = {line.split()[0]: line for line in decks[0].split("\n") if line.startswith(("vinp ", "vinn "))}
    assert sources["vinp"].endswith(f"sin(0 {amplitude} 2000)")
    assert sources["vinn"].endswith(f"sin(0 -{amplitude} 2000)")


# the counter in the deck

def counter_deck(monkeypatch, tmp_path):
    model = tmp_path / "osc_counter_cosim.vvp"
    model.write_text("")
    monkeypatch.setattr(common, "COUNTER", model)
    return common.counter()


def test_counter_lists_done_and_18_count_bits_msb_first(monkeypatch, tmp_path):
    line = next(line for line in counter_deck(monkeypatch, tmp_path).split("\n") if line.startswith("acounter "))
    outputs = line.split("[")[2].split("]")[0].split()
    assert outputs == ["done"] + [f"c{bit}" for bit in range(17, -1, -1)]


def test_counter_weights_read_every_bit(monkeypatch, tmp_path):
    line = next(line for line in counter_deck(monkeypatch, tmp_path).split("\n") if line.startswith("bcount "))
    terms = line.split("v=")[1].split("+")
    weights = {term.split("*")[1]: int(term.split("*")[0]) for term in terms}
    assert weights == {f"v(a{bit})": 1 << bit for bit in range(18)}
    assert sum(weights.values()) == 262143


def test_counter_needs_its_build(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "COUNTER", tmp_path / "missing.vvp")
    with pytest.raises(spice.SimulationError):
        common.counter()
