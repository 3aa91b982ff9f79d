# Error budget at the input

Typed out by `make budget` (python -m rebar_measure.budget) from the sign-off run in build/signoff/rebar and the model noise record doc/records/noise_spectrum_tt.csv. Do not edit by hand.

Every figure is referred to the bolometer through 4 mV/K (20 uA times -2 %/K times 10 kohm). The gain items are taken on a 10 K scene.

| Item | Figure | mK | Source |
|---|---|---|---|
| Untrimmed offset, 3 sigma | -1.714 mV | 428.6 | build/signoff/rebar, offset at ss_hot, 3sigma of 30 samples |
| Channel noise, 0.1 to 10 Hz | 0.9265 uV rms | 0.2316 | noise_spectrum record of the REBAR channel model, written by rebar_measure.model_records under make noise-spectrum: signoff sim signoff/rebar.toml noise_spectrum --corner tt, model_vn, 0.1 to 10 Hz |
| Channel noise, readout band | 25.84 uV rms | 6.46 | noise_spectrum record of the REBAR channel model, written by rebar_measure.model_records under make noise-spectrum: signoff sim signoff/rebar.toml noise_spectrum --corner tt, model_vn, 0.1 to 5.506e+06 Hz |
| Gain error over the corners and supply ends | -0.3631 dB | 409.4 | build/signoff/rebar, gain at ff_hot vdd=1.71 |
| Gain error from mismatch | -0.1529 dB | 174.5 | build/signoff/rebar, gain_mismatch at ss_cold sample 19 |
| Bias sources' noise, 0.1 to 10 Hz | 0.1415 uV rms | 0.03537 | noise_spectrum record of the REBAR channel model, written by rebar_measure.model_records under make noise-spectrum: signoff sim signoff/rebar.toml noise_spectrum --corner tt, model_bias_vn, 0.1 to 10 Hz |
| Bias sources' noise, readout band | 21.4 uV rms | 5.349 | noise_spectrum record of the REBAR channel model, written by rebar_measure.model_records under make noise-spectrum: signoff sim signoff/rebar.toml noise_spectrum --corner tt, model_bias_vn, 0.1 to 5.506e+06 Hz |
| Channel noise total, 0.1 to 10 Hz | 0.9265 uV rms | 0.2316 | noise_lf_mk, bias share included |
| Channel noise total, readout band | 25.84 uV rms | 6.46 | noise_band_mk, bias share included |
| Bolometers' own noise, 0.1 to 10 Hz | 0.05729 uV rms | 0.01432 | 2 x 10 kohm at 27 C (tt), 0.1 to 10 Hz |
| Bolometers' own noise, readout band | 42.73 uV rms | 10.68 | 2 x 10 kohm at 27 C (tt), 0.1 to 5.506e+06 Hz |

The noise totals hold the channel noise alone, because the bias noise is part of it. The bolometer noise is listed for comparison and is not added to the channel.
