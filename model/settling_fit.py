"""Settling-run fit by corner, written by `make settling-fit` (model/settling.py fit) from the
injection bench at each corner and the whole IP's lock-point runs (schematic)."""

# beta, shift_ps (displacement_zero_ps), width_ps and delay_ps (pulse_width_ps, pulse_delay_ps)
INJECTION = {
    "tt": {"beta": 0.169493, "shift_ps": 0.234778, "width_ps": 31.7154, "delay_ps": 230.973, "crossing_shift_ps": 0.555163,
           "run": "/work/runs/settling/inj_tt/spec/injection/tt"},
    "ss": {"beta": 0.138016, "shift_ps": 0.160555, "width_ps": 37.9384, "delay_ps": 323.085, "crossing_shift_ps": 0.504017,
           "run": "/work/runs/settling/inj_ss/spec/injection/ss"},
    "ff": {"beta": 0.204419, "shift_ps": 0.312245, "width_ps": 26.1305, "delay_ps": 167.413, "crossing_shift_ps": 0.587461,
           "run": "/work/runs/settling/inj_ff/spec/injection/ff"},
}

# div16's and refd's rising edges after ref_in's, div16's 20 to 80 % rise and bbpd's flip in
# place (detector_advance_in_place_ps), over the lock-point run's last ten cycles
LOCK_POINTS = {
    "tt": {"div16_ps": 1155.73, "refd_ps": 1144.09, "div16_rise_ps": 29.4483, "advance_ps": -10.1367,
           "run": "/tmp/CiRun.B/main/build/signoff/reuvix/spec/loop/tt/lock_point"},
    "ss": {"div16_ps": 1746.2, "refd_ps": 1737.59, "div16_rise_ps": 39.6786, "advance_ps": -23.2617,
           "run": "/tmp/CiRun.B/main/build/signoff/reuvix/spec/loop/ss/lock_point"},
    "ff": {"div16_ps": 852.613, "refd_ps": 851.503, "div16_rise_ps": 21.4901, "advance_ps": -11.8945,
           "run": "/tmp/CiRun.B/main/build/signoff/reuvix/spec/loop/ff/lock_point"},
}
