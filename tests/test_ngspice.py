# ----------------------------------------------------------------------------
# test_ngspice.py  run folder links of co-simulation images
# ----------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import ngspice  # noqa: E402

MODEL = '.model ctrl d_cosim simulation="ivlng"\n+ sim_args=["{}"]\n'


def make_image(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(name)
    return path


# ---------------------------------------------------------------- links
def test_image_under_capitals_is_reached_by_a_lowercase_link(tmp_path):
    image = make_image(str(tmp_path), "Upper/Build/Ctrl.vvp")
    run = tmp_path / "Run"
    run.mkdir()
    deck = ngspice.link_images("* title\n" + MODEL.format(image), str(run))
    assert 'sim_args=["./cosim0.vvp"]' in deck
    assert image not in deck
    assert deck.lower() == deck
    link = run / "cosim0.vvp"
    assert os.path.realpath(link) == os.path.realpath(image)
    assert link.read_text() == "Upper/Build/Ctrl.vvp"


def test_two_images_get_two_links_and_a_repeat_shares_one(tmp_path):
    first = make_image(str(tmp_path), "A/One.vvp")
    second = make_image(str(tmp_path), "B/Two.vvp")
    text = MODEL.format(first) + MODEL.format(second) + MODEL.format(first)
    deck = ngspice.link_images(text, str(tmp_path))
    assert deck.count("./cosim0.vvp") == 2
    assert deck.count("./cosim1.vvp") == 1
    assert (tmp_path / "cosim0.vvp").read_text() == "A/One.vvp"
    assert (tmp_path / "cosim1.vvp").read_text() == "B/Two.vvp"


def test_a_second_run_in_the_same_folder_replaces_the_link(tmp_path):
    old = make_image(str(tmp_path), "Old/Ctrl.vvp")
    new = make_image(str(tmp_path), "New/Ctrl.vvp")
    ngspice.link_images(MODEL.format(old), str(tmp_path))
    ngspice.link_images(MODEL.format(new), str(tmp_path))
    assert (tmp_path / "cosim0.vvp").read_text() == "New/Ctrl.vvp"


def test_deck_without_cosimulation_is_unchanged(tmp_path):
    text = "* title\nr1 a 0 1k\n.end\n"
    assert ngspice.link_images(text, str(tmp_path)) == text
    assert os.listdir(tmp_path) == []


# ---------------------------------------------------------------- command decks
def test_command_deck_includes_the_run_files_after_the_title(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "cell.spice").write_text(".subckt cell a\n.ends cell")
    text = "deck title\n.include $ROOT/circuits/cell.spice\nr1 a 0 $ROOT\n.end\n"
    deck = ngspice.command_deck(text, str(tmp_path))
    lines = deck.splitlines()
    assert lines[:3] == ["deck title", ".include header.spice", ".include cells.spice"]
    assert ".subckt cell a" in lines
    assert f"r1 a 0 {tmp_path}" in lines
    assert "$ROOT" not in deck
