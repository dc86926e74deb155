from . import tech


def models():
    """The kit's Verilog models of its standard cells."""
    folder = ("libs.ref", "sg13g2_stdcell", "verilog")
    return [tech.kit_path(*folder, "sg13g2_stdcell.v"), tech.kit_path(*folder, "sg13g2_udp.v")]
