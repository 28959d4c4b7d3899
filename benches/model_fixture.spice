* one segment of the core as the model's tables see it: class a and class b with their
* gate feeds and bias, inputs and drains brought out to the bench's own sources

.subckt pa_segment_fixture INP INN DAP DAN DBP DBN VDD VDDB VSS IREF ON OFF
xbias VDD VDDB VSS IREF ON OFF VGA VGB VCAS pa_bias_seg
xfa INP INN GAP GAN VGA VSS pa_gate_feed
xfb INP INN GBP GBN VGB VSS pa_gate_feed
xa GAP GAN DAP DAN VCAS VSS pa_seg_a
xb GBP GBN DBP DBN VCAS VSS pa_seg_b
.ends pa_segment_fixture
