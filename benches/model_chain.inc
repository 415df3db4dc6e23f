* Verilog-A model of the receive baseband, one instance a block. The bench
* writes each block's parameters into model_parameters.inc. Node amplitude
* carries the carrier level at the bases, not the carrier itself. Each deck
* drives acquire.
ndetector amplitude col detector_model
ntia col tout tap tia_model
nlowpass tout ref tap acquire lowpass_model
nconverter tout ref trim outp outn converter_model
ntrim high low low low low low high trim trim_dac_model
vhigh high 0 dc {vdd}
vlow low 0 dc 0
.option num_threads=1
