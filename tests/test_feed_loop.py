import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import feed_loop  # noqa: E402

BANK = """.subckt storage_bank vring vwin_out vdd vss
xfeed vicp vring vwin vdd vss storage_feed
Cdec vwin vss {3p*cscale} $ decoupling
Cw_vwin vss vwin {0.15f*cscale}
Cw_up up vss {0.15f*cscale}
Cc vwin vdd {1p*cscale}
.ends storage_bank
"""


def test_bank_load_copies_every_cap_from_vwin_to_vss():
    assert feed_loop.bank_load(BANK) == ["Cdec vwin 0 {3p*cscale}", "Cw_vwin vwin 0 {0.15f*cscale}"]


def test_bank_load_follows_the_bank_value():
    assert feed_loop.bank_load(BANK.replace("{3p*cscale}", "{2p*cscale}"))[0] == "Cdec vwin 0 {2p*cscale}"


def test_bank_load_fails_without_decoupling():
    with pytest.raises(RuntimeError, match="vwin"):
        feed_loop.bank_load(BANK.replace("Cdec vwin vss", "Cdec vwin vdd").replace("Cw_vwin vss vwin", "Cw_vwin vdd vwin"))
    with pytest.raises(RuntimeError, match="storage_bank"):
        feed_loop.bank_load(BANK.replace("storage_bank", "other_bank"))
