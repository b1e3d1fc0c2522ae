# step_max on the extracted core, attempt 2 (met)

What was tried: the corner spread of the carry steps taken down where it arises, then every cell
trimmed on the extracted core (design notes, "Step 31->32 reached 1.00 dB at ss_hot once the core
was extracted"). bt8's shunt switch went from 60 to 20 um so its on-resistance is half of the
shunt arm and the 8 dB step moves about -5 percent at ss_hot, as the 4 dB bit does; the shunt rppd
at its least length; bt8's cmim at 18 um; the pi arms and the fine switches' finger width trimmed.

`signoff sim signoff/giastep.toml steps --samples 0`, core as Magic's extraction with merged fingers:

| corner | step_min (dB) | step_max (dB) |
|---|---|---|
| tt | 0.458 | 0.599 |
| ss_hot | 0.435 | 0.646 |
| ff_cold | 0.351 | 0.600 |

The ten seeds at ss_hot and ff_cold are in the sign-off run named in the README.
