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
* each impedance's real and imaginary parts at 10 GHz, for the post script
.control
run
let z_l1p_rv = real(v(d_l1p))
let z_l1p_iv = imag(v(d_l1p))
meas ac z_l1p_re find z_l1p_rv at=10e9
meas ac z_l1p_im find z_l1p_iv at=10e9
let z_l1n_rv = real(v(d_l1n))
let z_l1n_iv = imag(v(d_l1n))
meas ac z_l1n_re find z_l1n_rv at=10e9
meas ac z_l1n_im find z_l1n_iv at=10e9
let z_l2p_rv = real(v(d_l2p))
let z_l2p_iv = imag(v(d_l2p))
meas ac z_l2p_re find z_l2p_rv at=10e9
meas ac z_l2p_im find z_l2p_iv at=10e9
let z_l2n_rv = real(v(d_l2n))
let z_l2n_iv = imag(v(d_l2n))
meas ac z_l2n_re find z_l2n_rv at=10e9
meas ac z_l2n_im find z_l2n_iv at=10e9
let z_l3p_rv = real(v(d_l3p))
let z_l3p_iv = imag(v(d_l3p))
meas ac z_l3p_re find z_l3p_rv at=10e9
meas ac z_l3p_im find z_l3p_iv at=10e9
let z_l3n_rv = real(v(d_l3n))
let z_l3n_iv = imag(v(d_l3n))
meas ac z_l3n_re find z_l3n_rv at=10e9
meas ac z_l3n_im find z_l3n_iv at=10e9
let z_l4p_rv = real(v(d_l4p))
let z_l4p_iv = imag(v(d_l4p))
meas ac z_l4p_re find z_l4p_rv at=10e9
meas ac z_l4p_im find z_l4p_iv at=10e9
let z_l4n_rv = real(v(d_l4n))
let z_l4n_iv = imag(v(d_l4n))
meas ac z_l4n_re find z_l4n_rv at=10e9
meas ac z_l4n_im find z_l4n_iv at=10e9
let z_l5p_rv = real(v(d_l5p))
let z_l5p_iv = imag(v(d_l5p))
meas ac z_l5p_re find z_l5p_rv at=10e9
meas ac z_l5p_im find z_l5p_iv at=10e9
let z_l5n_rv = real(v(d_l5n))
let z_l5n_iv = imag(v(d_l5n))
meas ac z_l5n_re find z_l5n_rv at=10e9
meas ac z_l5n_im find z_l5n_iv at=10e9
.endc
.end
