* lo phases, 25% through 50 ohm
vlo0 lo0_src 0 pulse(0 {vdd} {0.00*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo90 lo90_src 0 pulse(0 {vdd} {0.25*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo180 lo180_src 0 pulse(0 {vdd} {0.50*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo270 lo270_src 0 pulse(0 {vdd} {0.75*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50
