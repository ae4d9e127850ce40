import math


def fingers(total, max_finger, min_finger, target):
    """Drawn total width and finger count: the fewest legal fingers, or more to come near target (0 for none)."""
    count = max(1, math.ceil(total / max_finger - 1e-9))
    if target:
        count = max(count, round(total / target))
    finger = max(min_finger, round(total / count, 2))
    return round(finger * count, 2), count
