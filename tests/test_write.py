# ==============================================================================
# test_write.py - write bench figures from the two decks' logs
# ==============================================================================
import pytest

from hokrel import write


def pulse_log(pulse_ns=1.5, written=1, cell_q=0.0, cell_qb=1.8):
    return (f"pulse_ns = {pulse_ns:.10e}\nwritten = {written:.10e}\n"
            f"cell_q = {cell_q:.10e}\ncell_qb = {cell_qb:.10e}\n")


def flip_log(flip_ns=1.0, ends=2):
    return "search 0.4 ns: held -1.79 V\n" + f"ends = {ends:.10e}\nflip_ns = {flip_ns:.10e}\n"


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
def test_margin_of_known_pulses():
    figures, reason = write.verdict(pulse_log(pulse_ns=1.5), flip_log(flip_ns=1.2))
    assert reason is None
    assert figures["pulse_ns"] == pytest.approx(1.5)
    assert figures["flip_ns"] == pytest.approx(1.2)
    assert figures["margin_pct"] == pytest.approx(25.0, abs=1e-9)


def test_short_pulse_gives_negative_margin():
    figures, _ = write.verdict(pulse_log(pulse_ns=0.9), flip_log(flip_ns=1.2))
    assert figures["margin_pct"] == pytest.approx(-25.0, abs=1e-9)


def test_last_printed_value_counts():
    text = "flip_ns = 0.5\n" + flip_log(flip_ns=1.0)
    assert write.printed(text, "flip_ns") == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# No figure, with the reason
# ------------------------------------------------------------------------------
def test_failed_macro_write_gives_no_figure():
    figures, reason = write.verdict(pulse_log(written=0, cell_q=1.7, cell_qb=0.1), flip_log())
    assert figures == {}
    assert "q 1.700 V" in reason


def test_search_ends_not_bracketing_give_no_figure():
    figures, reason = write.verdict(pulse_log(), flip_log(ends=1))
    assert figures == {}
    assert "ends" in reason


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_flip_fails():
    with pytest.raises(write.BenchError):
        write.verdict(pulse_log(), "ends = 2\n")


def test_garbled_pulse_fails():
    with pytest.raises(write.BenchError):
        write.verdict("pulse_ns = nan\nwritten = 1\n", flip_log())


def test_unreadable_value_fails():
    with pytest.raises(write.BenchError):
        write.printed("flip_ns = 1.0e-9x\n", "flip_ns")


def test_zero_flip_fails():
    with pytest.raises(write.BenchError):
        write.verdict(pulse_log(), flip_log(flip_ns=0.0))


def test_render_adds_models_and_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include spice/hokrel_inv.spice\nR1 A 0 1k\n.end\n")
    text = write.render(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["Title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert text[3] == f".include {write.ROOT}/spice/hokrel_inv.spice"
