from . import opamp, opamp_fc

# the op-amps, which share the second stage, the testbenches, the optimiser, the model check, the Monte Carlo
# command and the macromodel
OP_AMPS = {block.BLOCK: block for block in (opamp, opamp_fc)}
