"""Offsets of the chain."""

# Input-referred offset of the offset row at 27 C in the clean-clone CI run of commit
# 48ed8f5, 30 samples at tt with the filter, bias bank and buffers extracted: mean -/+
# 3 sigma of -0.302 to 0.303 mV. The model has no mismatch of its own, so it takes the
# row's figure.
ROW_LOW_MV = -0.302
ROW_HIGH_MV = 0.303


def from_row(low_mv=ROW_LOW_MV, high_mv=ROW_HIGH_MV):
    """Mean and three sigma of the input offset, in volts, from the row's mean -/+ 3 sigma."""
    if high_mv < low_mv:
        raise ValueError("the row's mean + 3 sigma is below its mean - 3 sigma")
    return 1e-3 * (low_mv + high_mv) / 2.0, 1e-3 * (high_mv - low_mv) / 2.0


def systematic_output(filter_a, filter_b, buffer_a, buffer_b):
    """Differential output offset of the two paths (outp - outn) from their blocks' DC errors.

    Path B feeds outp and path A feeds outn.
    """
    return (filter_b + buffer_b) - (filter_a + buffer_a)


def input_referred(output_offset, conversion_gain):
    """Output offset referred to the tone's peak-to-peak amplitude."""
    return output_offset / conversion_gain
