"""Monitor stand-in for the search tests"""


class StandIn:
    """A monitor with a known trip point, window and trim, one decision a step."""

    def __init__(self, trip_at_code, window, code=0, hyst=1, flag=False):
        self.trip_at_code = trip_at_code
        self.window = window
        self.code, self.hyst, self.flag = code, hyst, flag
        self.steps = 0

    def trip(self):
        return self.trip_at_code(self.code)

    def release(self):
        return self.trip() + self.window

    def step(self, vmon, code=None, hyst=None):
        """Decide once. FLAG is 1 when VMON is below the active trip point."""
        if code is not None:
            self.code = code
        if hyst is not None:
            self.hyst = hyst
        active = self.release() if self.flag and self.hyst else self.trip()
        self.flag = vmon < active
        self.steps += 1
        return self.flag


def linear_trip(offset=0.0, lsb=0.6 / 168, base=0.6 * 304 / 168):
    """trip(code) = 0.6 V x (304 + code) / 168 plus an offset at VMON."""
    return lambda code: base + code * lsb + offset
