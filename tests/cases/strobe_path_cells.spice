.include ../../cells/rx/strobe_amp.spice
.include ../../cells/rx/dl_buf.spice
.include ../../cells/rx/dl_dec.spice
.include ../../cells/rx/dl_sel.spice
.include ../../cells/rx/dl_pi.spice
.include ../../cells/rx/div2.spice
.include ../../cells/rx/rck_buf.spice
.include ../../cells/rx/strongarm.spice
