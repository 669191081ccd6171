import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("adc", ROOT / "benches" / "adc.py")
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)

VDD = 1.2


def pulse_record(edges_ns, conversions):
    """Edge record of `conversions` conversions: each node rises at its rise time and falls at its fall
    time (ns after the conversion's clock edge), with 20 ps edges."""
    t = [0.0]
    for n in range(conversions):
        for offset in np.arange(0.0, adc.PERIOD_NS, 0.01):
            t.append((adc.FIRST_EDGE_NS + adc.PERIOD_NS * n + offset) * 1e-9)
    t = np.array(t)
    record = {"time": t}
    for node, (rise, fall) in edges_ns.items():
        v = np.zeros_like(t)
        for n in range(conversions):
            base = adc.FIRST_EDGE_NS + adc.PERIOD_NS * n
            if rise is not None:
                up = np.clip((t * 1e9 - base - rise) / 0.02, 0, 1)
                down = np.clip((t * 1e9 - base - fall) / 0.02, 0, 1) if fall is not None else 0
                v = np.maximum(v, VDD * (up - down))
        record[f"v({node})"] = v
    return record


# pulses rise at 3 ns; lo falls at 8 ns, mid at 19.2 ns: T_A = 11.2 ns, an LSB 0.175 ns
EDGES = {
    "xdut.plo": (3.0, 8.0),
    "xdut.pmid": (3.0, 19.2),
    "xdut.din": (8.3, 40.0),
    "xdut.xline.t0": (8.9, 40.3),
    # t0's sampler clock, behind its tap buffer: 0.05 ns after t0
    "xdut.xline.xe0.ck": (8.95, 40.35),
    "xdut.ref": (19.5 + 0.3 + 0.3, 41.0),
    "xdut.t64": (19.5 + 0.3 + 0.3 + 2 * 0.175, 41.0),
    "xdut.trk": (30.0, 61.0),
    # the input pulse falls at 13 ns and reaches the samplers' d 2 LSB later than lo reaches t0's sampler
    # clock (0.95 ns)
    "xdut.pin": (3.0, 13.0),
    "xdut.xbank.pin_a1": (3.2, 13.0 + 0.95 + 2 * 0.175),
}


def test_phase_error_at_the_detector_inputs():
    record = pulse_record(EDGES, 2)
    rows = adc.conversions(record, 2, VDD)
    assert adc.phase_errors(rows) == pytest.approx([2.0, 2.0], abs=0.01)
    assert adc.windows_ns(rows) == pytest.approx([11.2, 11.2], abs=0.001)
    # line from t0: t64 - t0 = 20.45 - 8.9 = 11.55 ns against 11.2: +2 LSB
    assert adc.line_gains(rows) == pytest.approx([2.0, 2.0], abs=0.01)
    assert adc.d_path_skews(rows) == pytest.approx([2.0, 2.0], abs=0.01)


def test_missing_or_swapped_edge_fails_the_conversion():
    record = pulse_record(dict(EDGES, **{"xdut.t64": (None, None)}), 2)
    errors = adc.phase_errors(adc.conversions(record, 2, VDD))
    assert all(np.isnan(errors))
    # no input pulse at the samplers: no d path figure
    record = pulse_record(dict(EDGES, **{"xdut.xbank.pin_a1": (None, None)}), 2)
    assert all(np.isnan(adc.d_path_skews(adc.conversions(record, 2, VDD))))
    # no clock at t0's sampler: no d path figure
    record = pulse_record(dict(EDGES, **{"xdut.xline.xe0.ck": (None, None)}), 2)
    assert all(np.isnan(adc.d_path_skews(adc.conversions(record, 2, VDD))))
    swapped = dict(EDGES, **{"xdut.plo": (3.0, 19.2), "xdut.pmid": (3.0, 8.0)})
    errors = adc.phase_errors(adc.conversions(pulse_record(swapped, 1), 1, VDD))
    assert np.isnan(errors[0])


def test_largest_finite_fails_on_a_missing_value():
    assert adc.largest_finite([0.2, -0.5]) == pytest.approx(0.5)
    assert adc.largest_finite([-0.5, 0.2]) == pytest.approx(0.5)
    assert adc.largest_finite([0.2, float("nan")]) == 1000.0
    assert adc.largest_finite([]) == 1000.0


def test_model_check_failed_trio_run_fails_the_row(tmp_path):
    import subprocess
    (tmp_path / "trio.log").write_text("")
    process = subprocess.Popen(["false"], cwd=tmp_path)
    model_codes, err = adc.model_check(process, tmp_path, VDD, [4, 12], [4, 12], [0.1, 0.1])
    assert err == 1000.0 and model_codes == [None, None]


def backend_record(codes_read, swap=False, end_ns=None):
    """Codes record with the back-end's outputs on be_*: the code of conversion n appears 0.2 ns after edge
    n + 1, 0 before the first; swap writes bit b on be_code(6 - b), an MSB/LSB swap of the wiring."""
    count = len(codes_read)
    if end_ns is None:
        end_ns = adc.FIRST_EDGE_NS + adc.PERIOD_NS * count + adc.COSIM_READ_NS + 0.5
    t = np.arange(0.0, end_ns + 1e-6, adc.SAMPLE_STEP_NS) * 1e-9
    code = np.zeros(t.size, dtype=int)
    for n, c in enumerate(codes_read):
        code[t >= (adc.FIRST_EDGE_NS + adc.PERIOD_NS * (n + 1) + 0.2) * 1e-9] = c
    record = {"time": t, "v(be_valid)": np.zeros_like(t)}
    for b in range(7):
        node = 6 - b if swap else b
        record[f"v(be_code{node})"] = VDD * ((code >> b) & 1)
    return record


def read_index(record, n):
    """Index of the sample at which backend_codes reads conversion n."""
    read_at = (adc.FIRST_EDGE_NS + adc.PERIOD_NS * (n + 1) + adc.COSIM_READ_NS) * 1e-9
    return int(np.argmin(np.abs(record["time"] - read_at)))


def test_backend_codes_read_each_conversion_after_the_edge_that_registers_it():
    assert adc.backend_codes(backend_record([6, 100, 1, 64]), 4, VDD) == [6, 100, 1, 64]


def test_backend_codes_catch_a_swapped_bit_order(capsys):
    # 6 = 0000110 read MSB first is 0110000 = 48; 100 = 1100100 gives 0010011 = 19
    read = adc.backend_codes(backend_record([6, 100, 1, 64], swap=True), 4, VDD)
    assert read == [48, 19, 64, 1]
    with pytest.raises(RuntimeError, match=r"conversion 0 \(level 6\): analog 6, back-end 48"):
        adc.check_backend([6, 100, 1, 64], [6, 100, 1, 64], read)
    assert "cosim_mismatches = 4" in capsys.readouterr().out


@pytest.mark.parametrize("node, volts", [
    ("be_code3", VDD / 2),          # the dac_bridge's unknown
    ("be_valid", VDD / 2),
    ("be_code0", 0.3),              # between the levels
    ("be_code6", float("nan")),
])
def test_an_output_off_its_logic_levels_is_unknown_and_fails(node, volts, capsys):
    record = backend_record([20, 100])
    record[f"v({node})"][read_index(record, 1)] = volts
    read = adc.backend_codes(record, 2, VDD)
    assert read == [20, None]
    with pytest.raises(RuntimeError, match=r"conversion 1 \(level 100\): analog 100, back-end unknown"):
        adc.check_backend([20, 100], [20, 100], read)
    assert "cosim_mismatches = 1" in capsys.readouterr().out


def test_check_backend_passes_only_on_agreement(capsys):
    adc.check_backend([20, 100], [20, 100], [20, 100])
    assert capsys.readouterr().out == "cosim_mismatches = 0\n"
    with pytest.raises(RuntimeError, match=r"conversion 1 \(level 100\): analog 99, back-end 100"):
        adc.check_backend([20, 100], [20, 99], [20, 100])
    assert capsys.readouterr().out == "cosim_mismatches = 1\n"
    with pytest.raises(RuntimeError, match="different numbers"):
        adc.check_backend([20, 100], [20, 100], [20])


def test_missing_or_short_backend_record_fails():
    record = backend_record([20, 100])
    del record["v(be_code2)"]
    with pytest.raises(RuntimeError, match="be_code2 missing"):
        adc.backend_codes(record, 2, VDD)
    # a run that stops 1 ns before the last edge, as the lock run does, never shows the last code
    short = backend_record([20, 100], end_ns=adc.FIRST_EDGE_NS + 2 * adc.PERIOD_NS - 1.0)
    with pytest.raises(RuntimeError, match="no back-end sample"):
        adc.backend_codes(short, 2, VDD)


def test_garbled_or_missing_codes_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no"):
        adc.load(tmp_path / "levels1.codes.txt")
    path = tmp_path / "levels1.codes.txt"
    path.write_text(" time v(be_code0) v(be_code1)\n 0.0 1.2\n 5e-10 1.2\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        adc.load(path)
    path.write_text(" time v(be_code0)\n 0.0 x\n")
    with pytest.raises(ValueError):
        adc.load(path)


def test_only_a_deck_with_the_digital_record_runs_past_the_last_edge_and_writes_it():
    last_edge = adc.FIRST_EDGE_NS + 2 * adc.PERIOD_NS
    text = adc.deck("levels1", VDD, [0.7, 0.9], 2, "h", "n", preset_vctrl=0.55, digital=True)
    assert float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) == last_edge + adc.COSIM_READ_NS + 0.5
    written = re.search(r"^wrdata levels1\.digital\.txt (.*)$", text, re.M).group(1).split()
    assert written == [f"v({n})" for n in ["rst_n", "clk", "kreg1", "kreg0"] + [f"th{j}" for j in range(64, 0, -1)]]
    assert "v(rst_n)" in re.search(r"^\.save (.*)$", text, re.M).group(1).split()
    # the record is written at every timepoint, before the codes are put on the sample grid
    assert text.index("wrdata levels1.digital.txt") < text.index("linearize")
    # the transistor run itself has no bridge and no co-simulator
    assert "d_cosim" not in text and "adc_bridge" not in text and "be_code" not in text
    lock = adc.deck("lock", VDD, [0.7, 0.9], 2, "h", "n")
    assert float(re.search(r"^\.tran \S+ (\S+)n", lock, re.M).group(1)) == last_edge - 1.0
    assert "digital.txt" not in lock and "v(rst_n)" not in lock


def points_of(line, node):
    words = re.fullmatch(rf"V{node} {node} 0 pwl\((.*)\)", line).group(1).split()
    return [(float(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]


def test_replay_source_steps_between_the_rails_centred_on_each_crossing():
    """A rise through 0.6 V a quarter of the way into its step and a fall three quarters in, from a low start;
    a swapped edge or level, or a half-step error, would show."""
    line = adc.replay_source("th5", [0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.0, 2.4, 2.4, 0.0], 1.2)
    half = adc.REPLAY_EDGE_PS / 2 * 1e-12
    assert points_of(line, "th5") == [
        (0.0, 0.0),
        (pytest.approx(1.25e-9 - half, abs=1e-16), 0.0), (pytest.approx(1.25e-9 + half, abs=1e-16), 1.2),
        (pytest.approx(3.75e-9 - half, abs=1e-16), 1.2), (pytest.approx(3.75e-9 + half, abs=1e-16), 0.0)]
    # a high start that falls once, halfway from 1.2 V to 0 V
    high = points_of(adc.replay_source("clk", [0.0, 1e-9, 2e-9], [1.1, 1.2, 0.0], 1.2), "clk")
    assert high == [(0.0, 1.2), (pytest.approx(1.5e-9 - half, abs=1e-16), 1.2),
                    (pytest.approx(1.5e-9 + half, abs=1e-16), 0.0)]
    # a sample at vdd/2 counts as low, as the bridge reads it: the rise is found after it, at its time
    at_threshold = points_of(adc.replay_source("th2", [0.0, 1e-9, 2e-9], [0.0, 0.6, 1.2], 1.2), "th2")
    assert at_threshold[1][0] == pytest.approx(1e-9 - half, abs=1e-16) and len(at_threshold) == 3
    # a node that stays at a rail is one point
    assert points_of(adc.replay_source("kreg0", [0.0, 1e-9], [1.2, 1.1], 1.2), "kreg0") == [(0.0, 1.2)]


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9], [0.0]),                       # unequal lengths
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.2]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0]),        # time going back
    ([0.0], [0.0]),
])
def test_replay_source_refuses_a_garbled_record(t, v):
    with pytest.raises(ValueError):
        adc.replay_source("th1", t, v, 1.2)


def test_replay_of_known_words_gives_their_codes(tmp_path):
    """Known th and kreg words, written as a levels run's digital record, through the replay (sources,
    bridges, d_cosim and Icarus): the words test the order of the th halves and their ends."""
    words = [(set(range(1, 21)), 0, 0, 20), (set(range(1, 37)), 1, 1, 100), ({1}, 0, 0, 1),
             ({64}, 0, 0, 0), (set(range(1, 34)) - {17}, 0, 1, 65)]
    stop = adc.FIRST_EDGE_NS + adc.PERIOD_NS * len(words) + adc.COSIM_READ_NS + 0.5
    t = np.arange(0.0, stop + 1e-3, 0.05) * 1e-9
    record = {"time": t}
    phase = (t * 1e9 - adc.FIRST_EDGE_NS) % adc.PERIOD_NS
    record["v(clk)"] = np.where((t * 1e9 >= adc.FIRST_EDGE_NS) & (phase < adc.PERIOD_NS / 2), VDD, 0.0)
    record["v(rst_n)"] = np.where(t * 1e9 > adc.PRESET_RESET_RELEASE_NS, VDD, 0.0)
    # word n from 10 ns after edge n, so that edge n + 1 registers it
    index = np.clip(np.floor((t * 1e9 - adc.FIRST_EDGE_NS - 10.0) / adc.PERIOD_NS).astype(int), -1, len(words) - 1)
    for j in range(1, 65):
        record[f"v(th{j})"] = np.array([VDD * (n >= 0 and j in words[n][0]) for n in index])
    for b in (0, 1):
        record[f"v(kreg{b})"] = np.array([VDD * (n >= 0 and words[n][1 + b]) for n in index])
    names = ["time"] + [f"v({n})" for n in adc.COSIM_INPUTS]
    np.savetxt(tmp_path / "levels1.digital.txt", np.column_stack([record[k] for k in names]),
               header=" ".join(names), comments=" ")
    image = adc.compile_backend(tmp_path)
    samples = adc.replay_backend("levels1", VDD, tmp_path, image)
    assert adc.backend_codes(samples, len(words), VDD) == [w[3] for w in words]


def test_replay_without_a_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="digital.txt"):
        adc.replay_backend("levels1", VDD, tmp_path, tmp_path / "none.vvp")


def test_preset_holds_the_loop_filter_through_the_held_conversions():
    """The bench switch lets vctrl go 20 ns before the first counted edge: the first edge without a held
    conversion, the second with one (an off-by-one period or a release after the edge would show)."""
    def release(text):
        return float(re.search(r"^Vhold hold 0 pwl\(0 1 (\S+)n 1 ", text, re.M).group(1))
    plain = adc.deck("levels1", VDD, [0.7, 0.9], 2, "h", "n", preset_vctrl=0.55)
    held = adc.deck("levels1", VDD, [0.8, 0.7, 0.9], 3, "h", "n", preset_vctrl=0.55, held=1)
    assert release(plain) == adc.FIRST_EDGE_NS - 20.0
    assert release(held) == adc.FIRST_EDGE_NS + adc.PERIOD_NS - 20.0
    assert "Vhold" not in adc.deck("lock", VDD, [0.7, 0.9], 2, "h", "n")


def test_adapter_ports_fit_ivlng_and_the_deck_order():
    """ivlng carries a port in one 32-bit word: every port at most 32 bits, declared in the deck's order."""
    text = (ROOT / "tb" / "tidora_backend_cosim.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+\[(\d+):(\d+)\]\s+(\w+)", text, re.M)
    widths = {name: int(hi) - int(lo) + 1 for _, hi, lo, name in ports}
    assert [name for _, _, _, name in ports] == ["ctl", "th_hi", "th_lo", "q"]
    assert max(widths.values()) <= 32
    assert widths["ctl"] + widths["th_hi"] + widths["th_lo"] == len(adc.COSIM_INPUTS)
    assert widths["q"] == len(adc.COSIM_OUTPUTS)


def test_backend_through_d_cosim_gives_known_codes(tmp_path):
    """Known th and kreg words through ngspice, d_cosim and Icarus: the words test the order of the th
    halves and their ends, which the count of a clean thermometer word would not show."""
    words = [(set(range(1, 21)), 0, 0, 20), (set(range(1, 37)), 1, 1, 100), ({1}, 0, 0, 1),
             ({64}, 0, 0, 0), (set(range(1, 34)) - {17}, 0, 1, 65)]
    image = adc.compile_backend(tmp_path)

    def pwl(values):
        # word n from 10 ns after edge n, so that edge n + 1 registers it
        points = [(0.0, 0.0)]
        for n, v in enumerate(values):
            change = adc.FIRST_EDGE_NS + adc.PERIOD_NS * n + 10.0
            points += [(change, points[-1][1]), (change + 0.1, v)]
        return "pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in points) + ")"

    high_ns = adc.PERIOD_NS / 2 - 0.1
    lines = ["* back-end through d_cosim",
             f"Vclk clk 0 pulse(0 {VDD} {adc.FIRST_EDGE_NS}n 100p 100p {high_ns}n {adc.PERIOD_NS}n)",
             f"Vrst rst_n 0 pwl(0 0 {adc.RESET_RELEASE_NS}n 0 {adc.RESET_RELEASE_NS + 0.1}n {VDD})"]
    lines += [f"Vth{j} th{j} 0 " + pwl([VDD * (j in w[0]) for w in words]) for j in range(1, 65)]
    lines += [f"Vk{b} kreg{b} 0 " + pwl([VDD * w[1 + b] for w in words]) for b in (0, 1)]
    lines += adc.backend_lines(VDD, image)
    vectors = " ".join(f"v(be_{n})" for n in adc.COSIM_OUTPUTS)
    stop = adc.FIRST_EDGE_NS + adc.PERIOD_NS * len(words) + adc.COSIM_READ_NS + 0.5
    lines += [f".tran {adc.SAMPLE_STEP_NS}n {stop}n 0 {adc.MAX_STEP_NS}n", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"linearize {vectors}", f"wrdata cosim.codes.txt {vectors}", "quit",
              ".endc", ".end"]
    (tmp_path / "cosim.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mismatched" not in result.stdout + result.stderr
    samples = adc.load(tmp_path / "cosim.codes.txt")
    assert adc.backend_codes(samples, len(words), VDD) == [w[3] for w in words]


def test_deck_releases_reset_early_only_with_a_preset():
    """The lock run releases reset 30 ns before the first edge; a preset run at PRESET_RESET_RELEASE_NS,
    well before the preset switch lets go."""
    lock = adc.deck("lock", VDD, [0.8], 1, "h", "n")
    held = adc.deck("levels1", VDD, [0.8, 0.7], 2, "h", "n", preset_vctrl=0.62, held=1)
    assert f"Vrst rst_src 0 pwl(0 0 {adc.RESET_RELEASE_NS}n 0 " in lock
    assert f"Vrst rst_src 0 pwl(0 0 {adc.PRESET_RESET_RELEASE_NS}n 0 " in held
    assert adc.PRESET_RESET_RELEASE_NS < adc.RESET_RELEASE_NS
    release = adc.FIRST_EDGE_NS + adc.PERIOD_NS - 20.0
    assert f"Vhold hold 0 pwl(0 1 {release}n 1 " in held
    assert "Vpre pre_src 0 0.620000" in held and "Vpre" not in lock


def test_level_groups_split_the_sixteen_levels_once_at_each_corner():
    """ff_cold's levels run in three groups (6, 5 and 5), every other corner's in two of 8; at both, each level
    of LEVEL_ORDER lands in exactly one group."""
    assert adc.level_groups("ff_cold") == 3
    assert adc.level_groups("tt") == adc.level_groups("ss_hot") == adc.level_groups("ss_cold") == 2
    for corner, sizes in (("ff_cold", [6, 5, 5]), ("tt", [8, 8])):
        groups = np.array_split(np.array(adc.LEVEL_ORDER), adc.level_groups(corner))
        assert [len(g) for g in groups] == sizes
        assert sorted(int(n) for g in groups for n in g) == sorted(adc.LEVEL_ORDER)
