"""Model cards, their installer and the committed ones"""

import shutil
from pathlib import Path

import pytest

from model import cards
from model.cards import CardError

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = {"gm1": 0.15574791, "c_out": 2.9388787e-12, "vlim1": 0.10534688, "v0_in": 0.42344808}
VA = """// test model
module alblna(rfin, rfout);
    parameter real gm1 = 0.1 from [0:inf);
    parameter real c_out = 3p from (0:inf);
    parameter real vlim1=0.05 from (0:inf);
    parameter real v0_in = 0.4;
endmodule
"""


def fake_run(folder, corners=cards.CORNERS):
    for number, corner in enumerate(corners):
        path = folder / "spec/model" / corner / cards.file_name(corner)
        path.parent.mkdir(parents=True)
        values = {name: value * (1 + number / 10) for name, value in PARAMETERS.items()}
        path.write_text(cards.text(corner, values, "1.2 V, 27 C"))


def test_a_card_gives_back_its_parameters(tmp_path):
    print("writing a card and reading it back")
    path = tmp_path / "card.spice"
    path.write_text(cards.text("slow_hot", PARAMETERS, "1.08 V, 105 C"))
    name, parameters = cards.read(path)
    assert name == "alblna_slow_hot"
    assert parameters == pytest.approx(PARAMETERS, rel=1e-8)
    assert cards.GENERATOR in path.read_text().splitlines()[1]


def test_a_missing_garbled_or_unsigned_card_fails(tmp_path):
    path = tmp_path / "card.spice"
    with pytest.raises(CardError):
        cards.read(path)
    good = cards.text("tt", PARAMETERS)
    for bad in (good.replace("gm1=0.15574791", "gm1=0.15x74791"),
                good.replace(cards.GENERATOR, "hand"),
                good.replace(".model alblna_tt alblna", ".model alblna_tt other"),
                good + ".model alblna_ff alblna\n",
                good + "+ r1\n"):
        path.write_text(bad)
        with pytest.raises(CardError):
            cards.read(path)
    with pytest.raises(CardError):
        cards.text("tt", dict(PARAMETERS, gm1=float("nan")))


def test_a_renamed_card_keeps_its_values(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(cards.renamed(cards.text("tt", PARAMETERS), "alblna_committed"))
    name, parameters = cards.read(path)
    assert name == "alblna_committed"
    assert parameters == pytest.approx(PARAMETERS, rel=1e-8)


def test_defaults_are_set_from_a_card():
    print("setting the Verilog-A defaults from a card")
    source = cards.with_defaults(VA, PARAMETERS)
    assert cards.va_defaults(source) == {name: f"{value:.8g}" for name, value in PARAMETERS.items()}
    assert "vlim1=0.10534688 from (0:inf);" in source
    with pytest.raises(CardError):
        cards.with_defaults(VA, dict(PARAMETERS, r1=2.0))
    with pytest.raises(CardError):
        cards.with_defaults(VA, {name: PARAMETERS[name] for name in ("gm1", "c_out", "vlim1")})


def test_install_copies_every_card_and_sets_the_defaults(tmp_path):
    print("installing the cards of a run's four corners")
    fake_run(tmp_path / "run")
    model = tmp_path / "model"
    model.mkdir()
    (model / "alblna.va").write_text(VA)
    cards.install(tmp_path / "run", model=model)
    for corner in cards.CORNERS:
        assert (model / cards.file_name(corner)).read_text() == \
            (tmp_path / "run/spec/model" / corner / cards.file_name(corner)).read_text()
    _, tt = cards.read(model / cards.file_name("tt"))
    assert {name: float(value) for name, value in cards.va_defaults((model / "alblna.va").read_text()).items()} == tt


def test_install_with_a_card_missing_changes_nothing(tmp_path):
    fake_run(tmp_path / "run", ("tt", "slow_hot", "fast_cold"))
    model = tmp_path / "model"
    model.mkdir()
    (model / "alblna.va").write_text(VA)
    with pytest.raises(CardError):
        cards.install(tmp_path / "run", model=model)
    assert (model / "alblna.va").read_text() == VA
    assert sorted(path.name for path in model.iterdir()) == ["alblna.va"]
    assert cards.main([str(tmp_path / "run")]) == 1
    assert cards.main([]) == 2


def test_install_refuses_a_card_of_another_corner(tmp_path):
    fake_run(tmp_path / "run")
    shutil.copyfile(tmp_path / "run/spec/model/tt/alblna_tt.spice",
                    tmp_path / "run/spec/model/fast_cold/alblna_fast_cold.spice")
    model = tmp_path / "model"
    model.mkdir()
    (model / "alblna.va").write_text(VA)
    with pytest.raises(CardError):
        cards.install(tmp_path / "run", model=model)


def test_install_without_tt_leaves_the_defaults(tmp_path):
    fake_run(tmp_path / "run", ("slow_hot",))
    model = tmp_path / "model"
    model.mkdir()
    (model / "alblna.va").write_text(VA)
    cards.install(tmp_path / "run", ("slow_hot",), model=model)
    assert (model / "alblna.va").read_text() == VA
    assert (model / cards.file_name("slow_hot")).is_file()


@pytest.mark.parametrize("corner", cards.CORNERS)
def test_the_committed_card_of_each_corner_reads(corner):
    name, parameters = cards.read(ROOT / "model" / cards.file_name(corner))
    assert name == f"alblna_{corner}"
    assert set(parameters) == set(cards.va_defaults((ROOT / "model/alblna.va").read_text()))


def test_the_model_defaults_are_the_tt_card():
    print("the defaults of model/alblna.va against the committed tt card")
    _, tt = cards.read(ROOT / "model" / cards.file_name("tt"))
    defaults = cards.va_defaults((ROOT / "model/alblna.va").read_text())
    assert {name: float(value) for name, value in defaults.items()} == tt
