import math


class AnalyticTable:
    """A stand-in for a device table: the EKV interpolation of the drain current, constant capacitances.

    Its currents have closed forms, so a test can work a ring or a tail out by hand.
    """

    def __init__(self, name="tt", vdd=1.8, temp=27.0, vt=0.45, slope=1.3, beta=200e-6, flavours=("nmos", "pmos")):
        self.corner = {"name": name, "process": "tt", "vdd": vdd, "temp": temp}
        self.kit = "nokit"
        self.flavours = {flavour: flavour for flavour in flavours}
        self.lengths = {flavour: [0.1, 10.0] for flavour in flavours}
        self.width_um = 1.0
        self.widths = {flavour: 1.0 for flavour in flavours}
        self.vt = vt
        self.slope = slope
        self.beta = beta  # A/V^2 per um of width at 1 um of length
        self.ut = 8.617333e-5 * (temp + 273.15)
        self.cox = 8e-15  # F per um2
        self.junction = 1e-15  # F per um of width

    def _check(self, flavour):
        if flavour not in self.flavours:
            raise KeyError(flavour)

    def id(self, flavour, l, vgs, vds, vsb=0.0):
        self._check(flavour)
        n, ut = self.slope, self.ut
        vt = self.vt + 0.2 * vsb
        specific = 2 * n * self.beta / l * ut ** 2
        forward = math.log1p(math.exp((vgs - vt) / (2 * n * ut))) ** 2
        reverse = math.log1p(math.exp((vgs - vt - n * vds) / (2 * n * ut))) ** 2
        return specific * (forward - reverse) * (1 + 0.05 * vds / l)

    def gm(self, flavour, l, vgs, vds, vsb=0.0):
        step = 1e-4
        return (self.id(flavour, l, vgs + step, vds, vsb) - self.id(flavour, l, vgs - step, vds, vsb)) / (2 * step)

    def gm_id_at(self, flavour, l, density, vds, vsb=0.0):
        low, high = -0.5, self.corner["vdd"] + 0.5
        for _ in range(60):
            middle = (low + high) / 2
            if self.id(flavour, l, middle, vds, vsb) < density:
                low = middle
            else:
                high = middle
        return self.gm(flavour, l, low, vds, vsb) / self.id(flavour, l, low, vds, vsb)

    def gm_id_max(self, flavour, l, vds):
        self._check(flavour)
        return 1 / (self.slope * self.ut)

    def cgg(self, flavour, l, vgs, vds):
        return self.cox * l

    def cdd(self, flavour, l, vgs, vds):
        return self.junction

    def cgd(self, flavour, l, vgs, vds):
        return 0.1 * self.junction
