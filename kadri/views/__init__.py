"""Hand-over views of a block: xschem symbol, LEF abstract, Verilog-A model and datasheet."""

VIEWS = ("symbol", "lef", "veriloga", "datasheet")
BLOCKS = ("opamp2s",)

# the subcircuit's ports in order, as the netlist and the layout name them
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
