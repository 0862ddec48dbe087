* The cells of bench model
* bdc_vdacgen, extracted by Magic
