import re

import pytest

from clista import converter
from clista.codes import CodeError
from clista.converter import SimulationError

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", "1.2"),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", "1.08"),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", "1.32"),
}


def header(corner="tt"):
    mos, res, cap, hbt, dio, vddd = CORNERS[corner]
    return f"""* {corner}
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerMOShv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.lib {MODELS}/cornerHBT.lib {hbt}
.lib {MODELS}/cornerDIO.lib {dio}
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param vddd={vddd}
"""


# HEADER
@pytest.mark.parametrize("corner", CORNERS)
def test_mismatch_header_every_section(corner):
    mos, res, cap, hbt, dio, _ = CORNERS[corner]
    text = converter.mismatch_header(header(corner), 7)
    for kind, section in (("MOSlv", mos), ("MOShv", mos), ("RES", res), ("CAP", cap), ("HBT", hbt)):
        assert f"{MODELS}/corner{kind}.lib {section}_mismatch\n" in text
    assert f"cornerDIO.lib {dio}\n" in text
    assert text.count("_mismatch") == 5
    assert ".option seed=7 reltol=1e-4 method=gear\n" in text
    assert "seed=1" not in text


def test_mismatch_header_seeds_differ():
    assert "seed=12 " in converter.mismatch_header(header(), 12)
    assert converter.mismatch_header("* tt seed=5\n" + header(), 12).startswith("* tt seed=5\n")
    assert converter.mismatch_header(header(), 3) != converter.mismatch_header(header(), 4)


@pytest.mark.parametrize("text, message", [
    (header().replace(f".lib {MODELS}/cornerCAP.lib cap_typ\n", ""), "cornerCAP.lib 0 times"),
    (header().replace("cornerHBT.lib hbt_typ", "cornerHBT.lib hbt_typ_mismatch"), "already holds"),
    (header().replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_stat"), "already holds"),
    (header() + f".lib {MODELS}/cornerRES.lib res_typ\n", "cornerRES.lib 2 times"),
    (header().replace("seed=1 ", ""), "seed"),
    (header() + ".option seed=2\n", "seed"),
])
def test_mismatch_header_bad_header_fails(text, message):
    with pytest.raises(CodeError, match=message):
        converter.mismatch_header(text, 3)


@pytest.mark.parametrize("seed", [0, -1, 1.5, "3", True])
def test_mismatch_header_bad_seed_fails(seed):
    with pytest.raises(CodeError):
        converter.mismatch_header(header(), seed)


def test_header_param():
    assert converter.header_param(header("ss_cold"), "vddd") == pytest.approx(1.08)
    with pytest.raises(CodeError):
        converter.header_param(header().replace(".param vddd=1.2\n", ""), "vddd")


# DECKS
def test_inline_reads_project_files(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "outer.inc").write_text(".include $ROOT/spice/inner.inc\nr1 a b 1k\n")
    (tmp_path / "spice" / "inner.inc").write_text('.model m d_cosim simulation="$ROOT/build/x.so"\n')
    text = converter.inline("title\n.include $ROOT/spice/outer.inc\n.end\n", tmp_path)
    assert "$ROOT" not in text and ".include" not in text
    assert f'simulation="{tmp_path}/build/x.so"' in text
    assert text.index("d_cosim") < text.index("r1 a b 1k") < text.index(".end")


FLAT = ".subckt int1 VDD VSS\nX0 xota_cmc P2 xota_snb VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends int1\n"
NESTED = ".subckt int1 VDD VSS\nxota VDD VSS OIP OIN OOP OON VCM IB P1 P1B P2 P2B ota1\n.ends int1\n"


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT)
    return path


def test_int1_fields(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT)
    assert converter.int1_fields(path) == {"int1_include": "", "int1_cmc": "xota_cmc"}
    path.write_text(NESTED)
    assert converter.int1_fields(path) == {"int1_include": "", "int1_cmc": "xota.cmc"}
    path.write_text(FLAT.replace("int1", "int2"))
    assert converter.int1_fields(path) == {"int1_include": ".include $ROOT/spice/int1.spice", "int1_cmc": "xota.cmc"}
    with pytest.raises(OSError):
        converter.int1_fields(tmp_path / "absent.spice")


def test_schematic_int1_comes_from_the_deck(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota1 a b\n.ends\n")
    text = converter.deck("conv", fields("conv", path))
    assert text.count(".subckt int1 ") == 1 and "xwga VGA VSS cparasitic" in text
    assert ".ic v(xdut.xint1.xota.cmc)=0.75\n" in text


def fields(template, netlist):
    base = converter.common_fields("/run/header.spice", netlist, 330e-6, converter.READOUT_NODES)
    extra = {
        "tm_rank": {"tmeasure": "2.45u"},
        "tm": converter.osr_fields(256) | {"tm1": 0, "tm0": 1, "readout": converter.readout(1, 1.2), "treset": "66.45u", "tfirst": "69.45u"},
        "conv": converter.osr_fields(128) | {"vin1": "0.75", "vin2": "-0.75", "cmfb_offset": "0", "tstep": "165.25u", "readout": converter.readout(2, 1.2),
                                             "tstart": "67u", "tdone": "197u"},
    }
    return base | extra[template]


@pytest.mark.parametrize("template", ["tm_rank", "tm", "conv"])
def test_templates_fill(template, cells):
    text = converter.deck(template, fields(template, cells))
    assert "@" not in text and "$ROOT" not in text
    assert f".include /run/header.spice\n.include {cells}\n" in text
    assert ".ic v(xdut.xint1.xota_cmc)=0.75\n" in text
    assert text.count("xdut vdd 0 vddd") == 1 and text.count("xctrl 0 clk") == 1
    step = converter.SOLVER["tmax"]
    assert re.search(rf"(?m)^tran {step} 330u 0 {step}$", text)
    solver = converter.SOLVER
    assert re.search(rf"(?m)^option reltol={solver['reltol']} method={solver['method']}$", text)
    assert re.search(rf"(?m)^\.option {solver['options']}$", text)
    assert text.rstrip().endswith(".end")


def test_rank_and_tm_decks_share_the_netlist(cells):
    def netlist(text):
        return [line for line in text.split(".control")[0].splitlines()[1:] if line and line[0].lower() in "xcmr"]

    assert netlist(converter.deck("tm_rank", fields("tm_rank", cells))) == netlist(converter.deck("tm", fields("tm", cells)))


def test_osr_fields():
    assert converter.osr_fields(256) == {"n": 256, "osr1": 0, "osr0": 1}
    assert converter.osr_fields(1024) == {"n": 1024, "osr1": 1, "osr0": 1}
    with pytest.raises(CodeError):
        converter.osr_fields(100)


# RUN CHECKS
GOOD = "No. of Data Rows : 1900\ntran_end = 3.3000000000e-04\nError: measure  drdy3  when(WHEN) : out of interval\n"


def test_check_run_passes_a_whole_run():
    converter.check_run(GOOD, 0, 330e-6, "conv.log")


@pytest.mark.parametrize("text, code, message", [
    (GOOD, 1, "exit code 1"),
    ("error: operating point failed\n", 1, "operating point"),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.5e-06\n" + GOOD, 0, "Timestep too small"),
    ("tran simulation(s) aborted\n" + GOOD, 0, "aborted"),
    ("d_cosim failed to load simulation binary\n" + GOOD, 0, "failed to load"),
    ("Error: no such vector drdy\n" + GOOD, 0, "no such vector"),
    (GOOD.replace("3.3000000000e-04", "1.5400000000e-06"), 0, "stopped at 1.54 us"),
    (GOOD.replace("tran_end", "time_end"), 0, "no transient"),
])
def test_check_run_failures(text, code, message):
    with pytest.raises(SimulationError, match=message):
        converter.check_run(text, code, 330e-6, "conv.log")


# RESULTS
def result_lines(result, cycle, code, mode, vddd=1.2):
    lines = [f"drdy{result} = {cycle * 1e-6 + 1.3e-9:.6e}"]
    lines += [f"r{result}_dout{bit} = {vddd if code >> bit & 1 else 0.0:.6e}" for bit in range(19)]
    lines += [f"r{result}_dmode{bit} = {vddd if mode >> bit & 1 else 0.0:.6e}" for bit in range(4)]
    return "\n".join(lines) + "\n"


def test_readout_reads_what_read_codes_wants():
    text = converter.readout(2, 1.2)
    names = re.findall(r"(?m)^meas tran (\w+) ", text)
    assert names[:2] == ["drdy1", "r1_dout0"] and len(names) == 2 * (1 + 19 + 4)
    assert "when v(drdy)=0.6 rise=2" in text and "find v(dout18) when v(drdy)=0.6 fall=2" in text
    assert "v(drdy)=0.54 " in converter.readout(1, 1.08)


def test_read_codes_known_answer():
    text = result_lines(1, 325, 16318, 0b0101) + result_lines(2, 584, 24490, 0b1001)
    assert converter.read_codes(text, [(325, 0b01), (584, 0b10)], 1.2, 256, "tm.log") == [16318, 24490]


@pytest.mark.parametrize("text, message", [
    (result_lines(1, 325, 16318, 0b0101), "no DRDY for result 2"),
    (result_lines(1, 325, 16318, 0b0101) + result_lines(2, 585, 24490, 0b1001), "not in cycle 584"),
    (result_lines(1, 325, 16318, 0b0101) + result_lines(2, 584, 24490, 0b0101), "DMODE 0101"),
    (result_lines(1, 325, 16318, 0b0101) + result_lines(2, 584, 32641, 0b1001), "outside 0 to 32640"),
    (result_lines(1, 325, 16318, 0b0101) + result_lines(2, 584, 24490, 0b1001).replace("r2_dout3 = 1.2", "r2_dout3 = 0.6"), "DOUT3"),
    (result_lines(1, 325, 16318, 0b0101) + result_lines(2, 584, 24490, 0b1001).replace("r2_dout3", "r2_dout33"), "r2_dout3"),
])
def test_read_codes_failures(text, message):
    with pytest.raises((CodeError, SimulationError), match=message):
        converter.read_codes(text, [(325, 0b01), (584, 0b10)], 1.2, 256, "tm.log")


# WHOLE BENCHES ON CANNED LOGS
OFFSETS = {1: 1.2e-3, 2: -4.3e-3, 3: 2.0e-3}


def fake_simulate(codes, current=-210e-6):
    """A stand-in for ngspice that returns what each deck would print."""
    def simulate(text, folder, name, stop):
        (folder / f"{name}.sp").write_text(text)
        log = f"tran_end = {stop:.10e}\n"
        if name.startswith("rank_s"):
            seed = int(re.search(r"(?m)^\.option seed=(\d+) ", (folder / f"header_s{name[6:]}.spice").read_text())[1])
            return log + f"vos1 = {OFFSETS[seed]:e}\nvos2 = {-OFFSETS[seed] / 2:e}\n"
        if name in ("tm01", "tm10"):
            log += result_lines(1, 293, codes[0], 0b0101) if name == "tm01" else result_lines(1, 293, codes[1], 0b1001)
            return log + "vos1 = -4.1e-3\nvos2 = 2.1e-3\nfirst_v1p = 1.52\nfirst_v1n = 1.48\nfirst_v2p = 1.41\nfirst_v2n = 1.45\n"
        log += result_lines(1, 165, codes[0], 0) + result_lines(2, 295, codes[1], 0)
        return log + f"ivdd = {current:e} from= 3.5e-05 to= 1.65e-04\nv1swing = 1.2\nv2swing = 1.35\n"
    return simulate


def patch_simulate(monkeypatch, simulate):
    def simulate_all(runs, folder, parallel=2):
        return {name: simulate(text, folder, name, stop) for text, name, stop in runs}

    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "simulate_all", simulate_all)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(header())
    (tmp_path / "cells.spice").write_text(".subckt ota1 a b\n.ends\n" + FLAT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_tm_picks_the_largest_offset(run_folder, monkeypatch):
    patch_simulate(monkeypatch, fake_simulate([16318, 24490]))
    figures = converter.tm(run_folder / "header.spice", run_folder / "cells.spice", run_folder, [1, 2, 3], 1)
    assert figures["seed"] == 2
    assert "seed=2 " in (run_folder / "header_s02.spice").read_text()
    assert ".include " + str(run_folder / "header_s02.spice") in (run_folder / "tm01.sp").read_text()
    assert ".include " + str(run_folder / "header_s02.spice") in (run_folder / "tm10.sp").read_text()
    assert ".param vin1=0.9 vin2=0.9 tm1a=1 tm0a=0 tm1b=1 tm0b=0" in (run_folder / "tm10.sp").read_text()
    assert figures["vos1_seed_mv"] == pytest.approx(-4.3)
    assert list(figures)[-7:-4] == ["rank_vos1_mv_s02", "rank_vos1_mv_s03", "rank_vos1_mv_s01"]
    assert figures["offset_uv"] == pytest.approx(183.82, abs=0.01)
    assert figures["offset_signed_uv"] == pytest.approx(-183.82, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(0.14706, rel=1e-4)
    assert figures["vos1_mv"] == pytest.approx(-4.1)
    assert figures["vocm1_v"] == pytest.approx(1.5) and figures["vocm2_v"] == pytest.approx(1.43)
    # 2 synchroniser, 1 idle, 32 start-up and 2 reset cycles, then 256 conversion cycles
    text = (run_folder / "tm01.sp").read_text()
    assert "find v1d at=34.45u" in text and "find v(xdut.v1p) at=37.45u" in text
    assert f"tran {converter.SOLVER['tmax']} 295u 0 " in text


def test_first_cycle_follows_the_start_up_count():
    rtl = (converter.ROOT / "rtl" / "clista_ctrl.sv").read_text()
    last = re.findall(r"STARTUP_LAST = 10'd(\d+);", rtl)
    assert last == ["31"] and converter.STARTUP_CYCLES == int(last[0]) + 1
    assert converter.FIRST_CYCLE == 37


def test_rank_deck_times(run_folder, monkeypatch):
    patch_simulate(monkeypatch, fake_simulate([16318, 24490]))
    converter.rank_offsets(run_folder / "header.spice", run_folder / "cells.spice", run_folder, [1], 3)
    text = (run_folder / "rank_s01.sp").read_text()
    step = converter.SOLVER["tmax"]
    assert f"tran {step} 2.5u 0 {step}" in text and "find v1d at=2.45u" in text
    with pytest.raises(CodeError):
        converter.rank_offsets(run_folder / "header.spice", run_folder / "cells.spice", run_folder, [1], 0)


def test_conv_known_answer(run_folder, monkeypatch):
    patch_simulate(monkeypatch, fake_simulate([6098, 2028]))
    (figures,) = converter.conv(run_folder / "header.spice", run_folder / "cells.spice", run_folder, 0.75)
    assert figures["code_pos"] == 6098 and figures["code_neg"] == 2028
    assert figures["code_error_lsb"] == pytest.approx(4 * 0.252, abs=0.01)
    assert figures["iavg_ua"] == pytest.approx(210)
    assert figures["v2_swing_vref"] == pytest.approx(0.9)
    text = (run_folder / "conv.sp").read_text()
    assert "vin1=0.75 vin2=-0.75 " in text and "tstep=165.25u " in text
    assert "avg i(vdd) from=35u to=165u" in text
    assert "when v(drdy)=0.6 rise=2" in text
    # 37 cycles to the first conversion, 128 + 2 + 128 cycles to the second result
    assert f"tran {converter.SOLVER['tmax']} 297u 0 " in text
    assert re.search(r"(?m)^option reltol=1e-3 ", text)


def test_conv_without_supply_current_fails(run_folder, monkeypatch):
    patch_simulate(monkeypatch, fake_simulate([6098, 2028], current=1e-6))
    with pytest.raises(SimulationError, match="no current"):
        converter.conv(run_folder / "header.spice", run_folder / "cells.spice", run_folder, 0.75)


def test_cmfb_start_shift(run_folder, monkeypatch):
    def simulate(text, folder, name, stop):
        codes = [6097, 2030] if name == "conv_cmfb1" else [6098, 2028]
        return fake_simulate(codes)(text, folder, name, stop)

    patch_simulate(monkeypatch, simulate)
    figures = converter.cmfb_start(run_folder / "header.spice", run_folder / "cells.spice", run_folder, 0.75, 0.3)
    assert figures["cmfb_shift_pos_counts"] == -1 and figures["cmfb_shift_neg_counts"] == 2
    assert figures["cmfb_shift_counts"] == 2
    assert "cmfb_offset=0.3" in (run_folder / "conv_cmfb1.sp").read_text()
    assert "cmfb_offset=0\n" in (run_folder / "conv.sp").read_text()


# COMMAND
def test_main_prints_figures(run_folder, monkeypatch, capsys):
    patch_simulate(monkeypatch, fake_simulate([6098, 2028]))
    assert converter.main(["conv_edge"]) == 0
    out = capsys.readouterr().out
    assert "code_pos = 6098\n" in out and re.search(r"(?m)^code_error_lsb = \d", out)
    assert "vin1=0.858 vin2=-0.858 " in (run_folder / "conv.sp").read_text()


def test_main_fails_on_a_failed_run(run_folder, monkeypatch, capsys):
    def simulate(text, folder, name, stop):
        raise SimulationError("ngspice failed in conv.log: Timestep too small")

    patch_simulate(monkeypatch, simulate)
    assert converter.main(["conv"]) == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_main_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert converter.main(["tm"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def tiny_deck(stop):
    return f"""tiny
v1 a 0 1
r1 a b 1k
c1 b 0 1n
.control
tran 10n {stop}
let tran_end = time[length(time) - 1]
print tran_end
.endc
.end
"""


def test_simulate_all_runs_side_by_side(tmp_path):
    runs = [(tiny_deck("1u"), "one", 1e-6), (tiny_deck("2u"), "two", 2e-6), (tiny_deck("3u"), "three", 3e-6)]
    logs = converter.simulate_all(runs, tmp_path, parallel=2)
    assert sorted(logs) == ["one", "three", "two"]
    assert converter.read_values(logs["three"], ["tran_end"])["tran_end"] == pytest.approx(3e-6)


def test_simulate_all_fails_on_a_short_run(tmp_path):
    runs = [(tiny_deck("1u"), "whole", 1e-6), (tiny_deck("1u"), "short", 2e-6)]
    with pytest.raises(SimulationError, match="stopped at 1 us"):
        converter.simulate_all(runs, tmp_path, parallel=2)


# RUN COST
RUSAGE_LOG = """Total iterations = 9000
Transient iterations = 8000
Transient timepoints = 2000
Accepted timepoints = 1900
Rejected timepoints = 100
Total analysis time (seconds) = 130
Transient analysis time = 120
Transient iterations for the last time point = 3
"""


def test_rusage_known_answer():
    figures = converter.rusage_figures(RUSAGE_LOG, 20, "run.log")
    assert figures["s_per_cycle"] == pytest.approx(6.0)
    assert figures["points_per_cycle"] == pytest.approx(100.0)
    assert figures["iterations_per_point"] == pytest.approx(4.0)
    assert figures["rejected_per_cycle"] == pytest.approx(5.0)


@pytest.mark.parametrize("line", ["Transient analysis time = 120", "Transient timepoints = 2000", "Rejected timepoints = 100", "Transient iterations = 8000"])
def test_rusage_missing_line_fails(line):
    with pytest.raises(SimulationError, match="0 times"):
        converter.rusage_figures(RUSAGE_LOG.replace(line + "\n", ""), 20, "run.log")


def test_rusage_garbled_value_fails():
    with pytest.raises(CodeError, match="not a number"):
        converter.rusage_figures(RUSAGE_LOG.replace("= 120", "= 12o"), 20, "run.log")


def test_rusage_no_points_fails():
    with pytest.raises(SimulationError, match="no transient time points"):
        converter.rusage_figures(RUSAGE_LOG.replace("timepoints = 2000", "timepoints = 0"), 20, "run.log")


def test_timing_cycles_must_be_whole(tmp_path):
    with pytest.raises(CodeError, match="whole number of cycles"):
        converter.timing(tmp_path / "h", tmp_path / "n", tmp_path, 0.75, cycles=2.5)


# POWER-UP
def startup_log(stop, slow=1, release=None, rst_delay=20e-9, drdy=0.0):
    """What the startup deck prints: OTA slow settles four cycles later than the other."""
    hold = converter.HOLD_CYCLES
    release = converter.RAMP_CYCLES + hold + converter.FIRST_CYCLE if release is None else release
    lines = [f"tran_end = {stop:.10e}"]
    for ota, (final, ratio) in {1: (1.5, 0.5), 2: (1.52, 0.5)}.items():
        for cycle in range(1, hold + 1):
            steps = cycle - 1 - (4 if ota == slow else 0)
            value = final - 0.45 * ratio ** max(steps, 0)
            lines.append(f"cm{ota}_c{cycle:02d} = {value:.6e}")
    lines += [f"rsti_fall = {release * 1e-6 + 1.4e-9:.6e}", f"rst_fall = {release * 1e-6 + rst_delay:.6e}", f"drdy_max = {drdy:.6e}"]
    return "\n".join(lines) + "\n"


def patch_startup(monkeypatch, **kwargs):
    def simulate(text, folder, name, stop):
        (folder / f"{name}.sp").write_text(text)
        return startup_log(stop, **kwargs)

    patch_simulate(monkeypatch, simulate)


@pytest.mark.parametrize("slow", [1, 2])
def test_startup_known_answer_either_ota_worst(run_folder, monkeypatch, slow):
    patch_startup(monkeypatch, slow=slow)
    figures = converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder)
    # 0.45 V halving each cycle is above 10 mV for six samples, four more for the slow OTA
    assert figures[f"settle_ota{slow}_cycles"] == 10 and figures[f"settle_ota{3 - slow}_cycles"] == 6
    assert figures["settle_cycles"] == 10 and figures["startup_count"] == 32
    assert figures["vocm_ota1_v"] == pytest.approx(1.5) and figures["vocm_ota2_v"] == pytest.approx(1.52)
    assert figures["first_cycle"] == converter.FIRST_CYCLE


def test_startup_deck(run_folder, monkeypatch):
    patch_startup(monkeypatch)
    converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder)
    text = (run_folder / "startup.sp").read_text()
    rise = converter.RAMP_CYCLES + converter.HOLD_CYCLES
    stop = rise + converter.FIRST_CYCLE + 1
    step = converter.SOLVER["tmax"]
    assert f"tran {step} {stop}u 0 {step}" in text
    assert f".param tramp=1u trelease={rise}.25u tstep=1" in text
    assert "meas tran cm1_c01 find cm1 at=1.45u" in text and "meas tran cm2_c40 find cm2 at=40.45u" in text
    assert "when v(xdut.rst)=1.65 fall=1" in text and "when v(rsti)=0.6 fall=1" in text
    assert not re.search(r"(?im)^\.(ic|nodeset)\b", text)
    assert "vdd vdd 0 pwl(0 0 {tramp} {vdd})" in text
    assert "vguard guard 0 pwl(0u 0m 0.002u 1m 0.004u 0m " in text and " 1.1u 0m)" in text


def test_step_guard():
    assert converter.step_guard(8e-9, 2e-9) == "0u 0m 0.002u 1m 0.004u 0m 0.006u 1m 0.008u 0m"
    assert len(converter.step_guard(1.1e-6, 2e-9).split()) == 2 * 551
    for until in (0.0, 7e-9):
        with pytest.raises(CodeError):
            converter.step_guard(until, 2e-9)


@pytest.mark.parametrize("kwargs, message", [
    ({"release": converter.RAMP_CYCLES + converter.HOLD_CYCLES + converter.FIRST_CYCLE + 1}, "RSTI fell at"),
    ({"release": converter.RAMP_CYCLES + converter.HOLD_CYCLES + converter.FIRST_CYCLE - 1}, "RSTI fell at"),
    ({"rst_delay": 600e-9}, "not in phase 1"),
    ({"rst_delay": -10e-9}, "not in phase 1"),
    ({"drdy": 1.2}, "DRDY rose"),
])
def test_startup_wrong_release_fails(run_folder, monkeypatch, kwargs, message):
    patch_startup(monkeypatch, **kwargs)
    with pytest.raises(SimulationError, match=message):
        converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder)


def test_startup_missing_or_garbled_sample_fails(run_folder, monkeypatch):
    def simulate(text, folder, name, stop):
        return startup_log(stop).replace("cm2_c17 = ", "cm2_c17 = x")

    patch_simulate(monkeypatch, simulate)
    with pytest.raises(CodeError, match="cm2_c17"):
        converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder)

    patch_simulate(monkeypatch, lambda text, folder, name, stop: startup_log(stop).replace("cm1_c40", "cm1_c41"))
    with pytest.raises(CodeError, match="not printed: cm1_c40"):
        converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder)


def test_startup_hold_too_short_fails(run_folder):
    with pytest.raises(CodeError, match="held"):
        converter.startup(run_folder / "header.spice", run_folder / "cells.spice", run_folder, hold=converter.SETTLED_CYCLES)


def test_main_prints_startup_figures(run_folder, monkeypatch, capsys):
    patch_startup(monkeypatch, slow=2)
    assert converter.main(["startup"]) == 0
    out = capsys.readouterr().out
    assert "settle_ota2_cycles = 10\n" in out and "startup_count = 32\n" in out
    assert re.search(r"(?m)^vocm_ota1_v = 1\.5$", out)
