#!/usr/bin/env python3
"""The `model` bench: the blocks' figures, the characterisation and the model with the real logic.

At one corner (signoff's, or SIGNOFF_CORNER outside signoff):

  channel_loss_db      |S21| loss at 1 GHz of channel14, 100 ohm differential ports, 200 fF per pin
                       at each end (the TX pins' inside the fixture, an ideal 200 fF at the RX pins)
  channel18_loss_db    the same for channel18 (the stretch row's channel)
  pulse_fft_error_pct  channel14's response to one 500 ps UI pulse (800 mV differential EMF, 40 ps
                       edges) from a transient, against the inverse FFT of S21 from an ac sweep of the
                       same fixture times the same pulse: peak error over the pulse's peak, in %
  term_r_diff_ohm      differential resistance at the pads of rx_term (zero = 0, CTLE as its load)
  zero_residual_mv     peak |v(inp) - v(inn)| with zero = 1 while the pads carry full PRBS7 (driver,
                       channel14, rx_term, the CTLE as load, its outputs loaded by the wire and both
                       pairs at the architecture's pin C budget), a magnitude in mV; the characterisation
                       takes this run for its zero_residual key
  These five need no slicer: each is measured and printed before the characterisation starts, so
  they stand at every corner whatever the slicer's characterisation does afterwards.
  ctle_pulse_error_pct chan14_pulse through the fitted CTLE against fe_pulse (the fit's own check)
  then every figure the model prints (tb/lane_tb: rx_model with the real rx_core, trained on the
  parameter file that benches/characterise.py wrote in the run folder): train_done, train_word_clocks,
  the trained codes, the tap window's edges, h1_mv, eye_centre_ps, model_eye_height_mv,
  model_eye_width_ui, ber14_log10 and ber18_log10 with the noise and jitter assumed, and
  characterise_cpu_s and model_cpu_s.

Figures go to stdout as `name = number`, progress to stderr. Any failed simulation, missing
subcircuit, missing parameter or missing figure ends the command with a non-zero exit, the figures
printed before it standing; a training that fails on the model is a figure (train_done = 0, exit 0).
Files go to the run folder only.

  SIGNOFF_CORNER=tt python3 benches/model.py     (outside signoff: the project's circuits/*.spice)
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # the run folder is the only place this bench writes
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import common  # noqa: E402
import stimulus  # noqa: E402

CHANNEL = common.ROOT / "channel/channel.spice"
F_LOSS = 1e9            # the loss is specified at 1 GHz
C_PIN = "200f"          # ideal RX pin C for the channel's own figures: pad and ESD, 200 fF per pin
DF = 12.5e6             # ac step for the pulse check: an 80 ns period holds the pulse and its tail
N_AC = 3200             # ac points: 12.5 MHz .. 40 GHz, beyond which the channel passes nothing
T_PULSE = 30e-9         # transient span of the pulse check: 6 ns of delay and the pulse's tail
PULSE_BITS = [0, 0, 1, 0, 0]   # one UI high, from t = 1 ns
I_TEST = 100e-6         # differential test current at the pads: 10 mV across 100 ohm
C_WIRE_IN = "10f"       # rx_term to CTLE wire per side (as in the lane until the blocks are drawn)
C_SLICER = "40f"        # per CTLE output: two speculative pairs' gates and their wire


def say(msg):
    print(msg, file=sys.stderr, flush=True)


def require_subckts(text, names):
    found = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [n for n in names if n not in found]
    if missing:
        src = "$SIGNOFF_NETLIST" if os.environ.get("SIGNOFF_NETLIST") else "circuits/*.spice"
        raise common.BenchError(f"subcircuit(s) {', '.join(missing)} missing from {src}")


def require_transistors(text, names):
    """The blocks measured here must be kit devices only: no source, controlled source or switch."""
    for name in names:
        m = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b", text, re.M | re.I | re.S)
        body = m.group(0).splitlines()[1:-1] if m else []
        bad = [ln.strip() for ln in body if re.match(r"\s*[abefghisvw]\w*\s", ln, re.I)]
        if bad:
            raise common.BenchError(f"{name} holds behavioural or ideal elements ({bad[0]}): "
                                    "the model bench measures transistor blocks only")


def channel_text():
    if not CHANNEL.exists():
        raise common.BenchError(f"{CHANNEL} is missing (python3 channel/gen_channel.py writes it)")
    text = CHANNEL.read_text()
    require_subckts(text, ["channel14", "channel18"])
    return text


def fixture(tag, sub, srcp, srcn):
    """Driver (EMF behind 50 ohm per side), channel, ideal RX pins (200 fF, 50 ohm to ground)."""
    return [f"Vp{tag} dp{tag} 0 {srcp}", f"Vn{tag} dn{tag} 0 {srcn}",
            f"Rsp{tag} dp{tag} txp{tag} 50", f"Rsn{tag} dn{tag} txn{tag} 50",
            f"X{tag} txp{tag} txn{tag} rxp{tag} rxn{tag} {sub}",
            f"Crp{tag} rxp{tag} 0 {C_PIN}", f"Crn{tag} rxn{tag} 0 {C_PIN}",
            f"Rtp{tag} rxp{tag} 0 50", f"Rtn{tag} rxn{tag} 0 50"]


def channel_loss(folder, chan):
    """Loss at 1 GHz of both channels: S21 = 2 (v(rxp) - v(rxn)) / EMF, EMF = 1 V differential."""
    lines = ["* model bench: channel loss at 1 GHz, 100 ohm differential, 200 fF per pin at each end",
             "* (the fixture has no kit devices: no model cards are loaded)", chan]
    for tag, sub in (("a", "channel14"), ("b", "channel18")):
        lines += fixture(tag, sub, "dc 0 ac 0.5", "dc 0 ac 0.5 180")
    lines += [".control", f"ac lin 1 {F_LOSS:g} {F_LOSS:g}",
              "let ma = mag(v(rxpa) - v(rxna))", "let mb = mag(v(rxpb) - v(rxnb))",
              'echo "s21mag14 = $&ma"', 'echo "s21mag18 = $&mb"', ".endc", ".end"]
    v = common.values(common.run_ngspice("\n".join(lines) + "\n", folder, "channel_loss"))
    out = {}
    for key, name in (("s21mag14", "channel_loss_db"), ("s21mag18", "channel18_loss_db")):
        if key not in v or not v[key] > 0:
            raise common.BenchError(f"channel loss run gave no {key}")
        out[name] = -20 * np.log10(2 * v[key])
    return out


def pulse_check(folder, chan):
    """Transient pulse of channel14 against IFFT(S21 x pulse spectrum) of the same fixture."""
    pp = stimulus.pwl_points(PULSE_BITS, 0.0, high=stimulus.EMF_PP / 4, low=0.0)
    pn = [(t, -v) for t, v in pp]
    amp = stimulus.EMF_PP / 2                      # differential EMF of the pulse
    k = PULSE_BITS.index(1)
    t_mid = (k + 0.5) * stimulus.UI               # centre of the pulse
    lines = ["* model bench: channel14 pulse, transient and ac of the same fixture", chan]
    lines += fixture("", "channel14", f"dc 0 ac 0.5 pwl({stimulus.pwl_text(pp)})",
                     f"dc 0 ac 0.5 180 pwl({stimulus.pwl_text(pn)})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {N_AC} {DF:g} {N_AC * DF:g}",
              "let hr = real(v(rxp) - v(rxn))", "let hi = imag(v(rxp) - v(rxn))", "wrdata pulse_h.txt hr hi",
              f"tran 1p {T_PULSE:g} 0 1p", "let y = v(rxp) - v(rxn)", "wrdata pulse_y.txt y",
              ".endc", ".end"]
    common.run_ngspice("\n".join(lines) + "\n", folder, "pulse")
    try:
        h = np.loadtxt(folder / "pulse_h.txt", skiprows=1)
        y = np.loadtxt(folder / "pulse_y.txt", skiprows=1)
    except (OSError, ValueError) as e:
        raise common.BenchError(f"pulse check: ngspice wrote no usable data ({e})")
    if h.shape[0] != N_AC or y.shape[0] < 100:
        raise common.BenchError(f"pulse check: {h.shape[0]} ac points and {y.shape[0]} time points")
    f, hf = h[:, 0], h[:, 1] + 1j * h[:, 2]
    # the same pulse as the PWL: a UI-wide rectangle centred at t_mid, smoothed by the 40 ps edges
    p = amp * stimulus.UI * np.sinc(f * stimulus.UI) * np.sinc(f * stimulus.EDGE) * np.exp(-2j * np.pi * f * t_mid)
    n_pad = 4 * N_AC    # zero above 40 GHz: a 5 ps grid
    spec = np.zeros(n_pad + 1, complex)
    # DC bin: the AC coupling (10 us) is open only far below df; take S21 at 12.5 MHz for it
    spec[0] = abs(hf[0]) * amp * stimulus.UI
    spec[1:N_AC + 1] = hf * p
    full = np.concatenate([spec, np.conj(spec[1:][::-1])])
    y_fft = np.fft.ifft(full).real * DF * len(full)
    t = np.arange(len(y_fft)) / (DF * len(full))
    keep = t <= y[-1, 0]
    y_tran = np.interp(t[keep], y[:, 0], y[:, 1])
    peak = y_fft[keep].max()
    err = np.abs(y_tran - y_fft[keep]).max() / peak * 100
    say(f"pulse: peak {peak * 1e3:.1f} mV (ifft) / {y_tran.max() * 1e3:.1f} mV (tran) at "
        f"{t[keep][np.argmax(y_fft[keep])] * 1e9:.3f} ns")
    return {"pulse_fft_error_pct": err}


def front_end(c, cells, lines):
    """Deck text: the corner's header, the cells, then the bench's lines."""
    return common.header(c) + cells + "\n" + "\n".join(lines) + "\n.end\n"


def term_r(folder, c, cells):
    """Differential resistance at the pads: +-I_TEST between the pads, zero = 0, CTLE as load."""
    lines = ["* model bench: rx_term differential resistance at the pads",
             f"Vdd vdd 0 {c['vdd']}", "Vzero zero 0 0    $ zero = 0: pads pass to the CTLE",
             "Id padn padp dc 0    $ differential test current into padp, out of padn",
             "Xterm padp padn inp inn zero vdd 0 rx_term",
             f"Cwp inp 0 {C_WIRE_IN}", f"Cwn inn 0 {C_WIRE_IN}",
             "Xctle inp inn sp sn vdd 0 ctle",
             f"Csp sp 0 {C_SLICER}", f"Csn sn 0 {C_SLICER}",
             ".control", f"dc Id {-I_TEST:g} {I_TEST:g} {I_TEST:g}",
             "let vd = v(padp) - v(padn)",
             f"let rd = (vd[2] - vd[0]) / {2 * I_TEST:g}",
             "let vcm = v(padp)[1]",
             'echo "rdiff = $&rd"', 'echo "vcm_pad = $&vcm"', ".endc"]
    v = common.values(common.run_ngspice(front_end(c, cells, lines), folder, "term"))
    if "rdiff" not in v:
        raise common.BenchError("termination run gave no resistance")
    say(f"term: pads at {v.get('vcm_pad', float('nan')):.3f} V common mode")
    return {"term_r_diff_ohm": v["rdiff"]}


def show(figures):
    """Print figures at once (`name = value`, four digits), so that a later failure leaves them standing."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise common.BenchError(f"no figure for {name}")
        print(f"{name} = {value:.4g}", flush=True)


def zero_row(folder, c, cells):
    """zero_residual_mv before the slicer's characterisation: characterise.zero_residual with sp/sn
    loaded at the pin C budget. Returns the figure and the run's parameter-file entry (value, source),
    which the characterisation then takes instead of repeating the run."""
    import characterise
    p = characterise.Params()
    got = characterise.zero_residual(c, cells, folder, characterise.C_PIN_ZERO, p)
    values, source = p.items["zero_residual"]
    return {"zero_residual_mv": got["zero_residual_mv"]}, (values[0], source)


# the model's figures that this bench requires (tb/lane_tb prints them, `name = value`)
MODEL_FIGURES = ["train_done", "train_word_clocks", "trim_ep", "trim_em", "trim_op", "trim_om", "tap_code",
                 "h1_mv", "eye_centre_ps", "model_eye_height_mv", "model_eye_width_ui", "ber14_log10", "ber18_log10",
                 "tap_h1_mv", "margin_lsb", "margin_mv"]
LANE_TB = common.ROOT / "build/verilator/lane_tb/lane_tb"   # built by `make build`
MODEL_TIMEOUT_S = 600


def run_model(params_path, folder, plusargs=(), binary=None):
    """Run the model with the real logic (tb/lane_tb, Verilator) on a parameter file; return its figures.

    Every `name = value` line the model prints is returned, in order. A missing binary, a crash, a
    non-zero exit or a missing required figure is a BenchError; train_done = 0 is a figure."""
    binary = Path(binary or os.environ.get("RX2G_LANE_TB", LANE_TB))
    if not binary.exists():
        raise common.BenchError(f"the model's binary {binary} is missing (make build builds it)")
    folder = Path(folder)
    cmd = [str(binary), f"+params={Path(params_path).resolve()}", *plusargs]
    try:
        done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise common.BenchError(f"the model did not finish within {MODEL_TIMEOUT_S} s")
    (folder / "model_run.log").write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr.strip() or done.stdout.strip())[-400:]
        raise common.BenchError(f"the model exited with {done.returncode}: {tail}")
    figures = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", done.stdout, re.M):
        name, text = m.group(1), m.group(2)
        if name == "model_corner":            # the corner named in the parameter file, a word
            figures[name] = text
            continue
        try:
            figures[name] = float(text)
        except ValueError:
            raise common.BenchError(f"the model printed an unparsed figure line: {m.group(0).strip()}")
    missing = [k for k in MODEL_FIGURES if k not in figures]
    if missing:
        raise common.BenchError(f"the model printed no {', '.join(missing)}; see {folder / 'model_run.log'}")
    bad = [k for k, v in figures.items() if not isinstance(v, str) and not np.isfinite(v)
           and k not in ("ber14_log10", "ber18_log10")]
    if bad:
        raise common.BenchError(f"the model printed non-finite {', '.join(bad)}")
    return figures


def characterise_and_model(c, folder, cells, plusargs=(), zero=None):
    """The characterisation at this corner, then the model with the real logic on its parameter file.
    zero: a zeroing run already made (zero_row), which the characterisation then takes.
    Returns (params, info, model figures, CPU seconds of each stage)."""
    import characterise  # noqa: E402  (it imports lane.py's fits)
    t0 = characterise.cpu_now()
    params, info = characterise.characterise(c, folder, cells, zero=zero)
    t1 = characterise.cpu_now()
    if params.missing:
        raise common.BenchError("the model cannot run: the parameter file lacks "
                                + "; ".join(f"{k} ({why})" for k, why in params.missing.items()))
    say(f"[model {c['name']}] the model with the real logic (rx_core) on {folder / 'model.params'}")
    figures = run_model(folder / "model.params", folder, plusargs)
    t2 = characterise.cpu_now()
    if figures.pop("model_corner", c["name"]) != c["name"]:
        raise common.BenchError("the model ran on another corner's parameters")
    return params, info, figures, {"characterise_cpu_s": t1 - t0, "model_cpu_s": t2 - t1}


def main():
    try:
        c = common.corner()
        folder = common.workdir("model")
        folder.mkdir(parents=True, exist_ok=True)
        say(f"model bench at {c['name']} ({c['vdd']} V, {c['temp']} C) in {folder}")
        try:
            cells = common.cells_netlist()
        except OSError as e:
            raise common.BenchError(f"cannot read the cells' netlist: {e}")
        require_subckts(cells, ["rx_term", "ctle", "specpair", "clkbuf", "div4", "deser4"])
        require_transistors(cells, ["rx_term", "ctle", "specpair", "clkbuf", "div4", "deser4"])
        chan = channel_text()
        # the rows that need no slicer, each printed as soon as it is measured (DP-5)
        show(channel_loss(folder, chan))
        show(pulse_check(folder, chan))
        show(term_r(folder, c, cells))
        zero_fig, zero = zero_row(folder, c, cells)
        show(zero_fig)
        say(f"[model {c['name']}] the characterisation (the slicer pair and the front end)")
        params, info, model, cpu = characterise_and_model(c, folder, cells, zero=zero)
    except common.BenchError as e:
        common.fail(str(e))
    print(f"ctle_pulse_error_pct = {info['ctle_pulse_error_pct']:.3g}")
    for name, value in model.items():          # every figure the model prints, as it printed it
        print(f"{name} = {value:.6g}")
    print(f"characterise_cpu_s = {cpu['characterise_cpu_s']:.1f}")
    print(f"model_cpu_s = {cpu['model_cpu_s']:.1f}")
    if model["train_done"] != 1:
        say("training failed on the model (train_done = 0)")


if __name__ == "__main__":
    main()
