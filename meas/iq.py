"""Gain, quadrature and image rejection of the I/Q pair from one conversion run.

The record iq.txt holds time, port (RFP-RFN), vifi (IFIP-IFIN), vifq (IFQP-IFQN), idd
(from VDD), and loi, loq (each channel's LO at its quad gates, glp-gln). Over the window,
by coherent DFT (meas.spectrum):

    gain_x_db            = 20 log10(|IF_x(20 MHz)| / |port(2.42 GHz)|),  x = i, q
    gain_db              = the lesser of the two
    gain_imbalance_db    = |gain_i_db - gain_q_db|
    lead                 = arg(IF_q / IF_i), the Q IF's lead over the I IF, in (-180, 180]
    phase_error_deg      = |lead - 90|, wrapped into [0, 180]

The Q LO lags the I LO by 90 degrees, so with the RF above the LO the Q IF leads the I IF
by 90: a Q that lags (the image selected) reads a phase error near 180. With g the ratio of
the two IF amplitudes and e the phase error,

    image_rejection_db   = 10 log10((1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2))

(the wanted band's power over the image's, after the 90-degree combination), shown as
+-IRR_CAP_DB where one band is that far below the other, beyond what a 50 ns record
resolves. The gate LO:
lo_gate_i_v and lo_gate_q_v, the peak of each at 2.4 GHz (the lesser as lo_gate_v), and
lo_phase_error_deg = |the Q gate LO's lag behind the I's - 90|. idd_ma is VDD's mean
current in mA.
"""
import math

import numpy as np

from meas.conv import mean_ma
from meas.spectrum import MeasureError, column, read_record, tones

F_RF, F_LO = 2.42e9, 2.4e9
F_IF = F_RF - F_LO
WINDOW = (40e-9, 90e-9)  # 50 ns: one period of 20 MHz, 121 of 2.42 GHz, 120 of 2.4 GHz
IRR_CAP_DB = 80.0


def wrap_deg(angle):
    """An angle in degrees brought into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def phase_error_deg(lead):
    """|lead - 90| wrapped into [0, 180]."""
    return abs(wrap_deg(lead - 90.0))


def image_rejection_db(ratio, error_deg):
    """Image rejection in dB of a pair whose IF amplitudes are in `ratio` and whose
    quadrature is `error_deg` from 90 degrees."""
    if not ratio > 0:
        raise MeasureError("an I/Q amplitude ratio must be positive")
    c = 2 * ratio * math.cos(math.radians(error_deg))
    wanted, image = 1 + c + ratio ** 2, 1 - c + ratio ** 2
    if image <= wanted * 10 ** (-IRR_CAP_DB / 10):
        return IRR_CAP_DB
    if wanted <= image * 10 ** (-IRR_CAP_DB / 10):
        return -IRR_CAP_DB
    return 10 * math.log10(wanted / image)


def figures(record, window=WINDOW):
    time = column(record, "time")
    port, = tones(time, column(record, "port"), [F_RF], *window)
    if_i, = tones(time, column(record, "vifi"), [F_IF], *window)
    if_q, = tones(time, column(record, "vifq"), [F_IF], *window)
    lo_i, = tones(time, column(record, "loi"), [F_LO], *window)
    lo_q, = tones(time, column(record, "loq"), [F_LO], *window)
    if min(abs(port), abs(if_i), abs(if_q), abs(lo_i), abs(lo_q)) <= 0:
        raise MeasureError("no tone at the port, at an IF or at a quad's gates")
    gain_i = 20 * math.log10(abs(if_i) / abs(port))
    gain_q = 20 * math.log10(abs(if_q) / abs(port))
    lead = math.degrees(np.angle(if_q / if_i))
    error = phase_error_deg(lead)
    lo_lag = -math.degrees(np.angle(lo_q / lo_i))
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "gain_imbalance_db": abs(gain_i - gain_q),
        "q_lead_deg": lead,
        "phase_error_deg": error,
        "image_rejection_db": image_rejection_db(abs(if_q) / abs(if_i), error),
        "lo_gate_i_v": abs(lo_i),
        "lo_gate_q_v": abs(lo_q),
        "lo_gate_v": min(abs(lo_i), abs(lo_q)),
        "lo_phase_error_deg": phase_error_deg(lo_lag),
        "idd_ma": mean_ma(record, "idd", window),
    }


def measure(folder):
    return figures(read_record(folder / "iq.txt"))


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
