# ------------------------------------------------------------------------------------------
# test_model_core.py  the core bench's reader on a written waveform of known resistances
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orange_lift import model

VIN = 1.2
VOUT = 2.5
CAP = 200e-12
R_PH1 = 46.0   # each capacitor's charging path in PH1
R_PH2 = 60.0   # the stack's path into VOUT in PH2
ON, OFF = 22.0e-9, 27.5e-9          # PH1 conducts inside each 50 ns cycle
PH2_ON, PH2_OFF = 31.0e-9, 45.0e-9  # PH2 conducts


def waveform(blip):
    """Seven columns of the core bench; with blip, Vc2 steps up 25 mV in 0.3 ns at 30.5 ns, faster
    than its charging in PH1, and back over the cycle's last 5 ns."""
    t = np.arange(0.0, 330e-9, 0.05e-9)
    vc = np.empty_like(t)
    level = 0.66
    for index, time in enumerate(t):
        phase = time % 50e-9
        if index and phase < t[1] - t[0]:
            level = vc[index - 1]
        if phase < ON:
            vc[index] = level
        elif phase < OFF:
            vc[index] = VIN - (VIN - level) * math.exp(-(phase - ON) / (R_PH1 * CAP))
        else:
            top = VIN - (VIN - level) * math.exp(-(OFF - ON) / (R_PH1 * CAP))
            if phase < PH2_ON:
                vc[index] = top
            else:
                # both capacitors and VIN in series into VOUT: the loop voltage decays
                c_series = CAP / 2
                span = min(phase, PH2_OFF) - PH2_ON
                loop = VIN + 2 * top - VOUT
                moved = c_series * loop * (1 - math.exp(-span / (R_PH2 * c_series)))
                vc[index] = top - moved / CAP
    vc1 = vc.copy()
    vc2 = vc.copy()
    if blip:
        phase = t % 50e-9
        vc2 = vc2 + 25e-3 * (np.clip((phase - 30.5e-9) / 0.3e-9, 0, 1)
                            - np.clip((phase - 45e-9) / 5e-9, 0, 1))
    zero = np.zeros_like(t)
    return np.column_stack([t, VIN + zero, VOUT + zero, vc1, zero, vc2, zero])


@pytest.mark.parametrize("blip", [False, True])
def test_ph1_resistance_is_the_charging_path(tmp_path, monkeypatch, blip):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "run_deck", lambda *args, **kwargs: {"core_done": 1.0})
    np.savetxt(tmp_path / "core.txt", waveform(blip), header="t vin vout c1t c1b c2t c2b",
               comments="")
    r_ph1, r_ph2, extra, delay = model.core_resistances(CAP, CAP)
    assert r_ph1 == pytest.approx(R_PH1, rel=0.05)
    # the rectangular pulse through R_PH1 that moves the same charge is the conduction itself
    assert extra + model.CORE_PH1 == pytest.approx(OFF - ON, rel=0.1)
    assert r_ph2 > 0
