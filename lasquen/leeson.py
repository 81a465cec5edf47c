# ============================================================================
# leeson.py   phase noise estimate from Leeson's relation
# ============================================================================

import math

BOLTZMANN = 1.380649e-23


def leeson(f0_hz, offset_hz, q_loaded, noise_factor, p_sig_w, temp_k=300.0,
           flicker_corner_hz=0.0):
    """Single-sideband phase noise L(offset) in dBc/Hz.

    L = 10 log10((2 F k T / Psig) (1 + (f0 / (2 Q offset))^2) (1 + fc / offset))
    """
    for name, value in (("f0_hz", f0_hz), ("offset_hz", offset_hz),
                        ("q_loaded", q_loaded), ("p_sig_w", p_sig_w),
                        ("temp_k", temp_k)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    if not (math.isfinite(noise_factor) and noise_factor >= 1):
        raise ValueError(f"noise_factor must be at least 1, got {noise_factor}")
    if not (math.isfinite(flicker_corner_hz) and flicker_corner_hz >= 0):
        raise ValueError(f"flicker_corner_hz must not be negative, got {flicker_corner_hz}")

    floor = 2 * noise_factor * BOLTZMANN * temp_k / p_sig_w
    resonator = 1 + (f0_hz / (2 * q_loaded * offset_hz)) ** 2
    flicker = 1 + flicker_corner_hz / offset_hz
    return 10 * math.log10(floor * resonator * flicker)


def noise_factor(output_noise_v2_hz, rp_ohm, temp_k=300.0):
    """Noise factor of the opened loop: its output noise over the tank's 4kTRp."""
    for name, value in (("output_noise_v2_hz", output_noise_v2_hz), ("rp_ohm", rp_ohm),
                        ("temp_k", temp_k)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    return output_noise_v2_hz / (4 * BOLTZMANN * temp_k * rp_ohm)
