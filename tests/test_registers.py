#-------------------------------------------------------------------------------
# test_registers.py  Known answers for register words and the d_source file
#-------------------------------------------------------------------------------
import pytest

from clockgen.registers import cfg_text, closing_edge, writes

T_REF = 25e-9


def test_writes_known_words():
    words = writes(band=21, fine=0x5A, kp_code=696, ki_select=1, s=3, sel=2)
    assert words == [(3, 0x155A), (4, 0x22B8), (0, 0x0009), (1, 0x000B)]


def test_writes_fields_do_not_mix():
    # band and fine, Kp and the Ki select, S and sel each in their own bits
    assert writes(1, 0, 0, 0, 0, 0)[0] == (3, 0x0100)
    assert writes(0, 1, 0, 0, 0, 0)[0] == (3, 0x0001)
    assert writes(0, 0, 1, 0, 0, 0)[1] == (4, 0x0001)
    assert writes(0, 0, 0, 1, 0, 0)[1] == (4, 0x2000)
    assert writes(0, 0, 0, 0, 1, 0)[3] == (1, 0x0001)
    assert writes(0, 0, 0, 0, 0, 1)[3] == (1, 0x0004)


@pytest.mark.parametrize("field, value", [("band", 32), ("fine", 256), ("fine", -1), ("kp_code", 8192),
                                          ("ki_select", 2), ("s", 4), ("sel", 4), ("fine", 12.5)])
def test_writes_refuse_a_field_that_does_not_fit(field, value):
    fields = dict(band=16, fine=128, kp_code=696, ki_select=0, s=3, sel=0)
    fields[field] = value
    with pytest.raises(ValueError, match=field):
        writes(**fields)


def test_closing_edge_is_the_high_byte_of_ctrl():
    assert closing_edge(writes(16, 128, 696, 0, 3, 0)) == 5
    assert closing_edge([(0, 9), (3, 0x1080)]) == 1
    with pytest.raises(ValueError):
        closing_edge([(3, 0x1080), (4, 696)])


def test_cfg_text_known_file():
    text = cfg_text(100e-9, [(3, 0x155A), (0, 0x0009)], T_REF)
    assert text.splitlines() == [
        "0.0000n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
        "0.1000n 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
        "2.0000n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
        # PRESET low byte 0x5a, then high byte 0x15, address 0011
        "87.5000n 1s 1s 0s 0s 1s 0s 1s 1s 0s 1s 0s 0s 0s 1s 1s",
        "112.5000n 1s 1s 1s 0s 0s 0s 1s 0s 1s 0s 1s 0s 0s 1s 1s",
        # CTRL low byte 0x09 at edge 2, high byte 0x00 at edge 3
        "137.5000n 1s 1s 0s 0s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 0s",
        "162.5000n 1s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
        "187.5000n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
    ]


def test_cfg_text_closing_edge_matches_its_vector():
    words = writes(16, 128, 696, 0, 3, 0)
    rows = cfg_text(100e-9, words, T_REF).splitlines()
    edge = closing_edge(words)
    high_ctrl = rows[3 + edge]
    assert high_ctrl.startswith(f"{(100e-9 + edge * T_REF - T_REF / 2) * 1e9:.4f}n 1s 1s 1s")
    assert high_ctrl.endswith("0s 0s 0s 0s")


@pytest.mark.parametrize("words", [[(16, 1)], [(3, 0x10000)], [(3, -1)]], ids=["address", "wide word", "negative"])
def test_cfg_text_refuses_a_garbled_word(words):
    with pytest.raises(ValueError):
        cfg_text(100e-9, words, T_REF)


def test_pause_delays_the_closing_edge():
    words = writes(16, 128, 696, 0, 3, 0, pause=6)
    assert [addr for addr, _ in words] == [3, 4, None, 0, 1]
    assert closing_edge(words) == 11
    rows = cfg_text(100e-9, words, T_REF).splitlines()
    # PRESET and GAIN take edges 0 to 3, the pause edges 4 to 9, CTRL 10 and 11
    assert rows[7].startswith(f"{(100e-9 + 4 * T_REF - T_REF / 2) * 1e9:.4f}n 1s 0s")
    high_ctrl = rows[9]
    assert high_ctrl.startswith(f"{(100e-9 + 11 * T_REF - T_REF / 2) * 1e9:.4f}n 1s 1s 1s")
    assert writes(16, 128, 696, 0, 3, 0, pause=0) == writes(16, 128, 696, 0, 3, 0)


@pytest.mark.parametrize("pause", [-1, 4096, 2.5])
def test_garbled_pause_fails(pause):
    with pytest.raises(ValueError):
        writes(16, 128, 696, 0, 3, 0, pause=pause)
    with pytest.raises(ValueError):
        cfg_text(100e-9, [(3, 0x1080), (None, pause), (0, 9)], T_REF)
