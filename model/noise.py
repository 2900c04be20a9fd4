"""Input-referred noise as the noise bench takes it: every source carried to out through the
front end's network, integrated, then divided by the transimpedance at 100 MHz."""

from dataclasses import dataclass

import numpy as np

from . import frontend

BOLTZMANN = 1.380649e-23


@dataclass
class Spectrum:
    """A noise current density in A^2/Hz, read between its points on log scales."""
    frequencies: np.ndarray
    density: np.ndarray

    def __call__(self, frequencies):
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequencies), np.log(floor)))

    def minus(self, other):
        return Spectrum(self.frequencies, np.maximum(self.density - other(self.frequencies), 0.0))


def thermal(temperature, coil):
    """A coil's series resistance as a noise current across the coil."""
    def density(frequencies):
        z = coil.r + 2j * np.pi * frequencies * coil.l
        return 4 * BOLTZMANN * temperature * coil.r / np.abs(z) ** 2
    return density


def input_noise(front, sources, temperature, start, stop, points_per_decade=50, reference=100e6):
    """irn in uA and each source's share in uA (root of its own integral over |Zt(100 MHz)|).

    sources holds (node, node, density, name) from the block runs; the coils' series
    resistance and the receiver's load are added here as thermal noise."""
    chain = front.chain
    net = frontend.network(front)
    names = []
    for a, b, density, name in sources:
        net.noise(a, b, density)
        names.append(name)
    for coil in chain.coils:
        net.noise(coil.a, coil.b, thermal(temperature, coil))
        names.append("coils")
    load = front.load.r_load
    net.noise(chain.ports[1], "0", lambda frequencies: np.full_like(frequencies, 4 * BOLTZMANN * temperature / load))
    names.append("load")

    frequencies = frontend.sweep(points_per_decade, start, stop)
    parts = net.output_noise(frequencies, chain.ports[1])
    zt = abs(frontend.zt(front, [reference])[0])
    shares = {}
    for name, part in zip(names, parts):
        shares[name] = shares.get(name, 0.0) + float(np.trapezoid(part, frequencies))
    total = sum(shares.values())
    return 1e6 * np.sqrt(total) / zt, {name: 1e6 * np.sqrt(value) / zt for name, value in shares.items()}
