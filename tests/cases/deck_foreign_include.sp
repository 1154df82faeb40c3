deck with an include the model bench does not know
.include ../ip/pap_buf.sp
.include stim/prbs7_1g.inc
.end
