* The cells of bench ramp
* bdc_vdacgen, extracted by Magic
* bdc_sampler
