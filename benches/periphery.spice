* the macro's blocks around the sub-block, for benches that hold the sub-block alone as a signoff cell
.include ../cells/rq_inv.spice
.include ../cells/rq_inv_x2.spice
.include ../cells/rq_inv_x3.spice
.include ../cells/rq_inv_min.spice
.include ../cells/rq_inv_delay.spice
.include ../cells/rq_nand2.spice
.include ../cells/rq_nand2_min.spice
.include ../cells/rq_nand2_x2.spice
.include ../cells/rq_nand2_x7.spice
.include ../cells/rq_nand3.spice
.include ../cells/rq_nand3_weak_pullup.spice
.include ../cells/rq_nor2.spice
.include ../cells/rq_nor2_weak_pullup.spice
.include ../cells/rq_dff.spice
.include ../cells/rq_predecoder.spice
.include ../cells/rq_block_select.spice
.include ../cells/rq_wordline_driver.spice
.include ../cells/rq_clock_generator.spice
.include ../cells/rq_sae_timer.spice
.include ../cells/rq_sense_amp.spice
.include ../cells/rq_write_driver.spice
.include ../cells/rq_output_latch.spice
