import pytest

from judcel.characterize.model import CharacterizeError
from judcel.command import signoff_run

SET = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice",
       "SIGNOFF_NETLIST": "cell.spice"}


def test_the_corner_and_its_liberty():
    run = signoff_run(SET)
    assert run.corner.name == "ss" and run.corner.temp == 100
    assert run.liberty.name == "judcel__ss_100C_1v60.lib"
    assert (run.folder, run.header, run.netlist) == ("run", "header.spice", "cell.spice")


@pytest.mark.parametrize("missing", sorted(SET))
def test_a_variable_signoff_did_not_set(missing):
    with pytest.raises(CharacterizeError, match=f"did not set '{missing}'"):
        signoff_run({key: value for key, value in SET.items() if key != missing})


def test_a_corner_the_limits_do_not_hold():
    with pytest.raises(CharacterizeError, match="no corner 'nokit'"):
        signoff_run(dict(SET, SIGNOFF_CORNER="nokit"))


def test_a_supply_off_the_corner():
    with pytest.raises(CharacterizeError, match="is not the corner's 1.6 V"):
        signoff_run(dict(SET, SIGNOFF_VDD="1.8"))
