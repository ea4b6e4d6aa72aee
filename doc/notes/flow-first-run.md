# Sequencer flow: the derate in one command

The March C- sequencer goes through the kit's stock OpenROAD flow (flow/run.py) at a 10 ns clock
with a 5 % derate on every cell and net delay, early and late.

## What failed

The first run stopped in synthesis, at the step that first reads the SDC into OpenROAD:

    [ERROR STA-0110] only one of -early and -late can be specified.

The SDC gave the derate as one command, `set_timing_derate -early 0.95 -late 1.05`. OpenSTA
takes one side a command.

## Fix

flow/constraint.sdc sets each side on its own line, `set_timing_derate -early 0.95` and
`set_timing_derate -late 1.05`. The SDC that the flow writes after every step keeps both lines,
so the final timing sees the derate too.
