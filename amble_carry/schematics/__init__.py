import hdl21 as h
from hdl21.prefix import NANO
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21 import primitives

from .. import catalogue

# Sizes carry a prefix, because ihp-hdl21 writes a bare number as it is and ngspice reads 0.74 as metres.
LENGTH = 130 * NANO
NMOS_OUT = 740 * NANO       # kit inv_1
PMOS_OUT = 1120 * NANO      # kit inv_1


def nm(value):
    return int(value) * NANO


class Schematic:
    """Collects devices of one cell into an Hdl21 module with the catalogue's ports."""

    def __init__(self, name):
        self.cell = catalogue.cell(name)
        self.module = h.Module(name=name)
        self.nets = {}
        for port in self.cell.ports:
            if port in self.cell.inputs:
                signal = h.Input(name=port)
            elif port in self.cell.outputs:
                signal = h.Output(name=port)
            else:
                signal = h.Inout(name=port)
            self.module.add(signal)
            self.nets[port] = signal
        self.count = 0

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def _device(self, kind, drain, gate, source, width):
        if kind == "n":
            device, bulk = primitives.LV_NMOS, "VSS"
        else:
            device, bulk = primitives.LV_PMOS, "VDD"
        instance = device(IhpMosParams(w=width, l=LENGTH))(
            d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(bulk))
        self.module.add(instance, name=f"m{kind}{self.count}")
        self.count += 1

    def nmos(self, drain, gate, source, width=NMOS_OUT):
        self._device("n", drain, gate, source, width)

    def pmos(self, drain, gate, source, width=PMOS_OUT):
        self._device("p", drain, gate, source, width)

    def inverter(self, out, into, nmos=NMOS_OUT, pmos=PMOS_OUT):
        self.nmos(out, into, "VSS", nmos)
        self.pmos(out, into, "VDD", pmos)

    def output(self, out, into):
        """An output stage of the kit's inverter for the cell's drive: one inv_1 finger a drive step,
        as sg13g2_inv_2 holds two fingers of inv_1's widths."""
        for _ in range(self.cell.drive):
            self.inverter(out, into, NMOS_OUT, PMOS_OUT)


def build(name):
    from . import cells
    family = catalogue.cell(name).family
    maker = getattr(cells, family, None)
    if maker is None:
        raise KeyError(f"no schematic for the {family} family")
    return maker(name)
