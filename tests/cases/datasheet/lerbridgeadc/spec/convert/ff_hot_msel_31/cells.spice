* The cells of bench convert
* bdc_vdacgen, extracted by Magic
