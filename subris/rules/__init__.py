"""Layout rules of our own, for faults that extraction cannot see."""
