from __future__ import annotations

import sys
import threading
import time


class Progress:
    """Counts a stage's runs and prints a line each time they pass another tenth of the runs planned."""

    def __init__(self, label: str, planned: int, out=None, clock=time.monotonic):
        if planned < 1:
            raise ValueError(f"{label}: {planned} runs planned")
        self.label = label
        self.planned = planned
        self.out = out
        self.clock = clock
        self.started = clock()
        self.done = 0
        self.tenths = 0
        self.lock = threading.Lock()

    def plan(self, remaining: int):
        """Replace the plan with the runs done so far and the given runs still to come."""
        with self.lock:
            self.planned = max(1, self.done + remaining)

    def add(self, count: int = 1):
        with self.lock:
            self.done += count
            self.show()

    def finish(self):
        """End the plan at the runs done, with a last line where the plan overestimated them."""
        with self.lock:
            self.planned = max(1, self.done)
            self.show()

    def show(self):
        tenths = min(10, self.done * 10 // self.planned)
        if tenths <= self.tenths:
            return
        self.tenths = tenths
        print(f"{self.label}: {self.done} of {max(self.planned, self.done)} runs, "
              f"{self.clock() - self.started:.0f} s", file=self.out or sys.stderr, flush=True)
