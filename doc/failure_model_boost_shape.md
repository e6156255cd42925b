# Model boost with the wrong shape

The first model described the overshoot boost as a softplus of the error, `iboost * ln(1 + exp((error - vboost) / sboost))`, fitted as a logistic step. The two shapes were not the same function, and both leave a current at zero error. In the model's load step at tt VOUT settled at 1.09 V instead of 1.20 V, because about 2.3 uA of boost current into N1 balanced the pair at 55 mV of error (`signoff sim signoff/ldo.toml model --corner tt`, 24.7 % undershoot error).

The boost in the circuit is the excess of the boost pair's VREF side over a fixed threshold, so it is exactly zero below about 20 mV of error. The model now writes it that way, as a smooth rectifier of a tanh pair less its threshold fraction (`fboost`), with the pair centred on the fitted offset. The same run then settled at 1.20 V and read 10.9 % at tt.
