"""For the tests of a bench deck on the whole macro (benches/*.sp): the deck run by ngspice with its two includes
filled as signoff fills them, a stand-in written by the test for funl_analog and the product's board
(benches/board.spice), at a supply the test names and 27 C."""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INC_ANALOG = ".include $ROOT/spice/funl_analog.spice\n"
INC_BOARD = ".include $ROOT/benches/board.spice\n"


def run_board_deck(tmp_path, deck_name, analog, vdd):
    """ngspice's output (stdout and stderr) of benches/DECK_NAME with ANALOG in place of funl_analog."""
    with open(os.path.join(ROOT, "benches", deck_name)) as f:
        deck = f.read()
    with open(os.path.join(ROOT, "benches", "board.spice")) as f:
        board = f.read()
    assert INC_ANALOG in deck and INC_BOARD in deck
    deck = deck.replace(INC_ANALOG, analog).replace(INC_BOARD, board)
    first, rest = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{first}\n.param vdd={vdd}\n.temp 27\n{rest}")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r.stdout + r.stderr
