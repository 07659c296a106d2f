import pytest

from lode_sizer.spice import SpiceError, parse_figures, run_deck

RC_DECK = """rc low-pass
V1 in 0 dc 1 ac 1
R1 in out 1k
C1 out 0 1p
.control
op
let vout_v = v(out)
print vout_v
ac dec 20 1meg 10g
let gain_db = db(v(out))
meas ac bw_hz when gain_db=-3 fall=last
{extra}
.endc
.end
"""


def write_deck(folder, extra=""):
    deck = folder / "deck.sp"
    deck.write_text(RC_DECK.format(extra=extra))
    return deck


# PARSER
def test_parse_figures_reads_print_and_meas_lines():
    text = "\n".join(
        [
            "Circuit: rc low-pass",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "No. of Data Rows : 1",
            "vout_v = 1.000000e+00",
            "bw_hz               =  1.589426e+08",
            "vmax                =  9.957562e-01 at=  7.000000e-09",
            "tdel                =  7.354337e-10 targ=  2.235434e-09 trig=  1.500000e-09",
        ]
    )
    assert parse_figures(text) == {
        "vout_v": 1.0,
        "bw_hz": 1.589426e8,
        "vmax": 0.9957562,
        "tdel": 7.354337e-10,
    }


@pytest.mark.parametrize(
    "line",
    [
        "gain_db = 3.2 dB",
        "gain_db = nan",
        "gain_db = inf",
        "gain_db =",
        "gain_db = 1.0e+00,2.0e+00",
        "gain_db = 3.2 at= later",
    ],
)
def test_parse_figures_refuses_garbled_lines(line):
    with pytest.raises(SpiceError, match="unparsable"):
        parse_figures(f"vout_v = 1.0\n{line}\n")


def test_parse_figures_refuses_a_name_printed_twice():
    with pytest.raises(SpiceError, match="twice"):
        parse_figures("gain_db = 1.0\ngain_db = 2.0\n")


# RUNNER
def test_run_deck_returns_figures(tmp_path):
    figures = run_deck(write_deck(tmp_path), tmp_path / "run", expected=["vout_v", "bw_hz"])
    assert figures["vout_v"] == pytest.approx(1.0)
    assert figures["bw_hz"] == pytest.approx(1 / (2 * 3.14159265 * 1e3 * 1e-12), rel=0.02)
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == ["set ngbehavior=hsa", "set num_threads=1"]


def test_run_deck_raises_on_missing_figure(tmp_path):
    with pytest.raises(SpiceError, match="gain_625_db"):
        run_deck(write_deck(tmp_path), tmp_path / "run", expected=["vout_v", "gain_625_db"])


def test_run_deck_raises_on_failed_measure(tmp_path):
    deck = write_deck(tmp_path, "meas ac bw_60_hz when gain_db=-60 fall=last")
    with pytest.raises(SpiceError, match="bw_60_hz"):
        run_deck(deck, tmp_path / "run")


def test_run_deck_raises_on_unknown_vector(tmp_path):
    deck = write_deck(tmp_path, "let doubled = 2*nothing_here\nprint doubled")
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path / "run")


def test_run_deck_raises_on_unknown_subcircuit(tmp_path):
    deck = write_deck(tmp_path)
    deck.write_text(deck.read_text().replace("R1 in out 1k", "X1 in out nokit_resistor"))
    with pytest.raises(SpiceError, match="nokit_resistor"):
        run_deck(deck, tmp_path / "run")


def test_run_deck_raises_on_garbled_print(tmp_path):
    deck = write_deck(tmp_path, 'echo "bw_mhz = fast"')
    with pytest.raises(SpiceError, match="unparsable"):
        run_deck(deck, tmp_path / "run")


def test_run_deck_raises_when_nothing_is_printed(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="no figures"):
        run_deck(deck, tmp_path / "run")
