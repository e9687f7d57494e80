rtl/sync_bit.sv
rtl/window_counter.sv
rtl/sequencer.sv
rtl/tracking.sv
rtl/quad_loop.sv
rtl/easyquad_logic.sv
