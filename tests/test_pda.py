import numpy as np

from voltlaunch import model, pda

SPU = 16


def test_old_names_are_the_model():
    assert pda.Preset is model.Preset
    assert pda.FFE_OFF == model.Preset(0, 10, 0, 7)
    assert pda.SEGMENTS == 24


def test_best_preset_in_both_orders():
    ui = np.arange(8 * SPU) / SPU
    main = np.interp(ui, [0, 2, 3, 4, 5, 8], [0, 0, 1.0, 0.45, 0.15, 0])
    pulses = pda.shifted_taps(main, SPU)
    good, weak = pda.Preset(0, 18, 6, 0), pda.Preset(0, 24, 0, 0)
    first, (width, height) = pda.best_preset(pulses, SPU, candidates=[good, weak])
    second, _ = pda.best_preset(pulses, SPU, candidates=[weak, good])
    assert first == second == good
    assert width > 0.5 and height > 0
