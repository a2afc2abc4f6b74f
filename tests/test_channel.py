# ==============================================================================
# test_channel.py    channel model against its SPICE ladder
# ==============================================================================

import re
import shutil
import subprocess

import numpy as np
import pytest

from microburst import channel

LOSS_DB = 5.0            # specification, 4 GHz, 50 ohm ports, pads excluded
LOSS_TOLERANCE_DB = 0.3
UI = 125e-12
EDGE = 20e-12
START = 50e-12
DT = 0.5e-12

TERMINATIONS = """X1 a0 a1 a2 b0 b1 b2 channel
RA0 s0 a0 50
RA1 s1 a1 50
RA2 s2 a2 50
RB0 b0 0 50
RB1 b1 0 50
RB2 b2 0 50
"""


# ==============================================================================
# Helpers
# ==============================================================================

def ngspice(folder, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = f"channel test\n.include {channel.SPICE_PATH}\n{body}\n.end\n"
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "error" in output.lower():
        pytest.fail(f"ngspice failed:\n{output[-2000:]}")
    return output


def write_rlgc(tmp_path, text):
    path = tmp_path / "rlgc.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def rlgc():
    return channel.load_rlgc()


# ==============================================================================
# Frequency model
# ==============================================================================

def test_network_loss_at_4ghz(rlgc):
    assert abs(channel.loss_db(rlgc, 4e9) - LOSS_DB) < LOSS_TOLERANCE_DB


def test_network_is_reciprocal_and_passive(rlgc):
    net = channel.network(rlgc, np.geomspace(1e8, 2e10, 30))
    assert np.allclose(net.s, np.transpose(net.s, (0, 2, 1)), atol=1e-9)
    assert np.linalg.svd(net.s, compute_uv=False).max() < 1.0


def test_loss_grows_with_frequency(rlgc):
    losses = [channel.loss_db(rlgc, f) for f in (1e9, 4e9, 8e9)]
    assert losses[0] < losses[1] < losses[2]


def test_dc_gain_is_resistive_divider(rlgc):
    # 50 ohm source, line resistance, 50 ohm load
    expected = 50 / (100 + rlgc.resistance_dc * rlgc.length)
    _, s21 = channel.victim_s21(rlgc, [1.0])
    assert abs(s21[0]) / 2 == pytest.approx(expected, rel=1e-4)

    # The skin-effect tail is slow, so the check waits 9 ns
    response = channel.pulse_response(10e-9, rlgc, span=24e-9, dt=2e-12)
    settled = response.victim[np.searchsorted(response.time, 9e-9)]
    assert settled == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("termination", [42.5, 57.5])
def test_dc_gain_follows_receive_termination(rlgc, termination):
    expected = termination / (50 + rlgc.resistance_dc * rlgc.length + termination)
    response = channel.pulse_response(10e-9, rlgc, span=24e-9, dt=2e-12, termination=termination)
    settled = response.victim[np.searchsorted(response.time, 9e-9)]
    assert settled == pytest.approx(expected, rel=0.005)


def test_bad_receive_termination_fails(rlgc):
    with pytest.raises(channel.ChannelError):
        channel.network(rlgc, [1e9], termination=0.0)


def test_far_end_crosstalk_is_inductive(rlgc):
    # Microstrip: inductive coupling wins, so a rising aggressor edge first pulls the victim down
    response = channel.pulse_response(1e-9, rlgc)
    victim_start = np.argmax(response.victim > 0.1 * response.victim.max())
    for port in channel.NEIGHBOURS:
        crosstalk = response.crosstalk[port][:victim_start + 200]
        assert crosstalk[np.argmax(np.abs(crosstalk))] < 0
        assert np.abs(response.crosstalk[port]).max() < 0.1 * response.victim.max()


# ==============================================================================
# Ladder
# ==============================================================================

def test_committed_ladder_is_current(rlgc):
    # Values are compared to 1e-4 because another BLAS may move the fit in its last digits
    committed = channel.SPICE_PATH.read_text().splitlines()
    generated = channel.ladder_deck(rlgc).splitlines()
    assert len(committed) == len(generated)
    for old, new in zip(committed, generated):
        old_fields, new_fields = old.split(), new.split()
        assert old_fields[:-1] == new_fields[:-1], old
        if old_fields and old_fields[0][:1].isalpha() and old_fields != new_fields:
            assert float(old_fields[-1]) == pytest.approx(float(new_fields[-1]), rel=1e-4), old


def test_ladder_has_no_forbidden_elements():
    for line in channel.SPICE_PATH.read_text().splitlines():
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        assert fields[0][0] not in "oyp", line
        assert "eq" not in fields[1:3], line


def test_ladder_loss_at_4ghz(tmp_path):
    ngspice(tmp_path, TERMINATIONS + """VS0 s0 0 dc 0 ac 0
VS1 s1 0 dc 0 ac 1
VS2 s2 0 dc 0 ac 0
.control
ac lin 1 4e9 4e9
wrdata ac.txt v(b1)
.endc""")
    data = np.loadtxt(tmp_path / "ac.txt", ndmin=2)
    assert data[0, 0] == pytest.approx(4e9)
    s21 = 2 * abs(complex(data[0, 1], data[0, 2]))
    assert abs(-20 * np.log10(s21) - LOSS_DB) < LOSS_TOLERANCE_DB


def test_ladder_with_pads_matches_network(tmp_path, rlgc):
    ngspice(tmp_path, TERMINATIONS + """.param cscale=1
XPA a0 a1 a2 pads
XPB b0 b1 b2 pads
VS0 s0 0 dc 0 ac 0
VS1 s1 0 dc 0 ac 1
VS2 s2 0 dc 0 ac 0
.control
ac lin 1 4e9 4e9
wrdata ac.txt v(b1)
.endc""")
    data = np.loadtxt(tmp_path / "ac.txt", ndmin=2)
    ladder_db = -20 * np.log10(2 * abs(complex(data[0, 1], data[0, 2])))
    _, s21 = channel.victim_s21(rlgc, [4e9], pads=True)
    network_db = -20 * np.log10(abs(s21[0]))
    assert network_db > channel.loss_db(rlgc, 4e9) + 0.1
    assert ladder_db == pytest.approx(network_db, abs=0.15)


def ladder_pulse(folder, port, time):
    delay = START - EDGE / 2
    sources = "\n".join(
        f"VS{line} s{line} 0 pulse(0 1 {delay} {EDGE} {EDGE} {UI - EDGE} 100n)" if line == port
        else f"VS{line} s{line} 0 dc 0" for line in range(3))
    ngspice(folder, TERMINATIONS + sources + f"""
.options method=gear
.control
tran {DT} 2n 0 {DT}
wrdata tran.txt v(b1)
.endc""")
    data = np.loadtxt(folder / "tran.txt", ndmin=2)
    return np.interp(time, data[:, 0], data[:, 1])


def test_ladder_pulse_matches_network(tmp_path, rlgc):
    reference = channel.pulse_response(UI, rlgc, edge=EDGE, dt=DT, start=START)
    ladder = ladder_pulse(tmp_path, channel.VICTIM, reference.time)

    assert ladder.max() == pytest.approx(reference.victim.max(), rel=0.05)
    time_error = reference.time[ladder.argmax()] - reference.time[reference.victim.argmax()]
    assert abs(time_error) <= 5e-12


def test_ladder_crosstalk_matches_network(tmp_path, rlgc):
    reference = channel.pulse_response(UI, rlgc, edge=EDGE, dt=DT, start=START)
    ladder = ladder_pulse(tmp_path, 0, reference.time)
    expected = reference.crosstalk[0]

    # Both lobes, so a flipped coupling sign fails
    assert ladder.min() == pytest.approx(expected.min(), rel=0.15)
    assert ladder.max() == pytest.approx(expected.max(), rel=0.15)
    assert abs(reference.time[ladder.argmin()] - reference.time[expected.argmin()]) <= 5e-12


# ==============================================================================
# RLGC file
# ==============================================================================

def test_missing_rlgc_file(tmp_path):
    with pytest.raises(channel.ChannelError, match="not found"):
        channel.load_rlgc(tmp_path / "absent.toml")


def test_garbled_rlgc_file(tmp_path):
    path = write_rlgc(tmp_path, "[series\ninductance_self = = 1\n")
    with pytest.raises(channel.ChannelError, match="does not parse"):
        channel.load_rlgc(path)


def test_rlgc_file_missing_value(tmp_path):
    text = channel.RLGC_PATH.read_text().replace("resistance_dc", "resistance_zero")
    with pytest.raises(channel.ChannelError, match="resistance_dc"):
        channel.load_rlgc(write_rlgc(tmp_path, text))


def test_rlgc_file_text_value(tmp_path):
    text, count = re.subn(r"(loss_tangent\s*=\s*)([0-9.e+-]+)", r'\1"\2"', channel.RLGC_PATH.read_text())
    assert count == 1
    with pytest.raises(channel.ChannelError, match="loss_tangent"):
        channel.load_rlgc(write_rlgc(tmp_path, text))


def test_rlgc_file_negative_value(tmp_path):
    text, count = re.subn(r"(segments\s*=\s*)", r"\1-", channel.RLGC_PATH.read_text())
    assert count == 1
    with pytest.raises(channel.ChannelError, match="segments"):
        channel.load_rlgc(write_rlgc(tmp_path, text))
