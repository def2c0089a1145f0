reset_sync.sv
sync_bit.sv
sync_bundle.sv
apb_regs.sv
gearbox.sv
prbs_gen.sv
prbs_check.sv
freq_pick.sv
freq_track.sv
offset_cal.sv
cdr_filter.sv
rotator_decode.sv
train_seq.sv
lane_ctrl.sv
