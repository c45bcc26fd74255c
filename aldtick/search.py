# =============================================================================
# search.py
# Successive-approximation trim search, as the logic runs it
# =============================================================================

TARGET_MHZ = 16.0
BITS = 5


def successive_approximation(measure, target=TARGET_MHZ, bits=BITS):
    """Code whose frequency is the highest not above target, bit by bit from the MSB.

    A trial bit is cleared when its frequency exceeds the target and kept
    otherwise, which is the logic's rule of a count above 64."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        frequency = measure(trial)
        if not frequency > 0:
            raise ValueError(f"code {trial} gave no frequency ({frequency})")
        trials.append((trial, frequency))
        if frequency <= target:
            code = trial
    return code, trials
