"""Unity-gain output buffer."""


def output(v_in, gain, offset=0.0):
    """Buffer output for a filter output level, both taken from vmid."""
    return gain * v_in + offset
