"""Older name of the preset search; the model lives in voltlaunch.model."""

from voltlaunch.model import (FFE_OFF, SEGMENTS, SIGNS, Preset, best_preset, combine,  # noqa: F401
                              peak_distortion, presets, shifted_taps)
