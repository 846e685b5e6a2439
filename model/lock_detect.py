# =============================================================================
# lock_detect.py      Lock and loss-of-lock flags from the words
# =============================================================================

from collections import deque

LOCK_WORDS = 64
LOCK_SUM_MAX = 16
WINDOW_WORDS = 16
SATURATED_WORDS = 8
SATURATED = 15
FINE_RAILS = (0, 255)


class LockDetector:
    """lock_detect.sv, one call a REF edge while the loop tracks."""

    def __init__(self, locked=False):
        self.load()
        if locked:
            self.lock = True
            self.count = LOCK_WORDS

    def load(self):
        """The sequencer's preset load and hold."""
        self.lock = False
        self.lol = False
        self.count = 0
        self.sum = 0
        self.window = deque([False] * WINDOW_WORDS, maxlen=WINDOW_WORDS)
        self.rail_check = False

    def clock(self, word, fine=None, mask=False):
        """One REF edge: the word that the logic reads at the edge and, at an
        update edge, the fine code that the update sets.

        The code register takes the update at its edge, so the code is
        checked for a rail at the next edge, together with that edge's word.
        A loss drops the word of its own edge along with the count, the sum
        and the window."""
        fine_at_rail = self.rail_check
        self.rail_check = fine is not None and fine in FINE_RAILS

        # an update under the mask is not checked afterwards, as in the logic
        if mask:
            self.count = 0
            self.sum = 0
            self.rail_check = False
            self.window.extend([False] * WINDOW_WORDS)
            return

        self.window.append(abs(word) == SATURATED)
        if fine_at_rail or sum(self.window) >= SATURATED_WORDS:
            self.lock = False
            self.lol = True
            self.count = 0
            self.sum = 0
            self.window.extend([False] * WINDOW_WORDS)
            return

        # once set, lock ignores the count and the sum
        if self.lock:
            return
        if abs(word) != 1:
            self.count = 0
            self.sum = 0
            return
        self.count += 1
        self.sum += word
        if self.count < LOCK_WORDS:
            return

        # unbalanced block restarts
        if abs(self.sum) <= LOCK_SUM_MAX:
            self.lock = True
        else:
            self.count = 0
            self.sum = 0
