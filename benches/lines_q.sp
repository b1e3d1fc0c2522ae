giastep lines_q: each drawn inductor's impedance at 10 GHz, for its quality factor (lines_q_post.py)
* one copy of the block an inductor: 1 A into the inductor's near end, every other port of that copy
* grounded, so the near end reads the inductor with its leads' R and C against ground, its far end
* shorted: Q = Im Z / Re Z. vss, the substrate ties, is ground too.
.include ../circuits/lines.sp
xq_l1p d_l1p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lines
i_l1p 0 d_l1p dc 0 ac 1
xq_l1n 0 d_l1n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lines
i_l1n 0 d_l1n dc 0 ac 1
xq_l2p 0 0 0 0 d_l2p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lines
i_l2p 0 d_l2p dc 0 ac 1
xq_l2n 0 0 0 0 0 d_l2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lines
i_l2n 0 d_l2n dc 0 ac 1
xq_l3p 0 0 0 0 0 0 0 0 d_l3p 0 0 0 0 0 0 0 0 0 0 0 0 lines
i_l3p 0 d_l3p dc 0 ac 1
xq_l3n 0 0 0 0 0 0 0 0 0 d_l3n 0 0 0 0 0 0 0 0 0 0 0 lines
i_l3n 0 d_l3n dc 0 ac 1
xq_l4p 0 0 0 0 0 0 0 0 0 0 0 0 d_l4p 0 0 0 0 0 0 0 0 lines
i_l4p 0 d_l4p dc 0 ac 1
xq_l4n 0 0 0 0 0 0 0 0 0 0 0 0 0 d_l4n 0 0 0 0 0 0 0 lines
i_l4n 0 d_l4n dc 0 ac 1
xq_l5p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d_l5p 0 0 0 0 lines
i_l5p 0 d_l5p dc 0 ac 1
xq_l5n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d_l5n 0 0 0 lines
i_l5n 0 d_l5n dc 0 ac 1
.ac lin 3 9.9e9 10.1e9
.meas ac z_l1p_re find vr(d_l1p) at=10e9
.meas ac z_l1p_im find vi(d_l1p) at=10e9
.meas ac z_l1n_re find vr(d_l1n) at=10e9
.meas ac z_l1n_im find vi(d_l1n) at=10e9
.meas ac z_l2p_re find vr(d_l2p) at=10e9
.meas ac z_l2p_im find vi(d_l2p) at=10e9
.meas ac z_l2n_re find vr(d_l2n) at=10e9
.meas ac z_l2n_im find vi(d_l2n) at=10e9
.meas ac z_l3p_re find vr(d_l3p) at=10e9
.meas ac z_l3p_im find vi(d_l3p) at=10e9
.meas ac z_l3n_re find vr(d_l3n) at=10e9
.meas ac z_l3n_im find vi(d_l3n) at=10e9
.meas ac z_l4p_re find vr(d_l4p) at=10e9
.meas ac z_l4p_im find vi(d_l4p) at=10e9
.meas ac z_l4n_re find vr(d_l4n) at=10e9
.meas ac z_l4n_im find vi(d_l4n) at=10e9
.meas ac z_l5p_re find vr(d_l5p) at=10e9
.meas ac z_l5p_im find vi(d_l5p) at=10e9
.meas ac z_l5n_re find vr(d_l5n) at=10e9
.meas ac z_l5n_im find vi(d_l5n) at=10e9
.end
