* The cells of bench pulse
* sg13g2_buf_1
* bdc_oneshot
