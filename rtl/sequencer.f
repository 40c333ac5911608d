rtl/sequencer.sv
