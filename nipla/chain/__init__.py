from nipla.chain.netlist import Design, Instance, assemble, build, write
from nipla.chain.plan import ChainError, Stage
