"""A stand-in for the monitor with a known trip point, release point and trim, one decision a
step, for testing the search procedures. It follows the macro's rules: FLAG = 1 when VMON is below
the active trip point; the active point is T(code) while FLAG = 0 and T(code) + window while FLAG =
1 and HYST_EN = 1."""


class StandIn:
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
