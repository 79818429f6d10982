* behavioural oscillator and feedback divider, phase domain

.subckt vcodiv ctrl fb vdd vss f0=4e9 k1=1.5e9 k2=0 v0=0.35 n=16 theta0=0 edge=0.02

* feedback angular frequency from the fitted tuning curve
bw w vss v = 6.283185307*(f0 + k1*(v(ctrl)-v0) + k2*(v(ctrl)-v0)*(v(ctrl)-v0))/n

* quadrature integrators, amplitude held at one
cx x vss 1n ic={cos(theta0)}
cy y vss 1n ic={sin(theta0)}
bx vss x i = 1n*(-v(w)*v(y) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by vss y i = 1n*(v(w)*v(x) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(y))

* falling edge of fb where the angle passes pi
bfb fbi vss v = 0.5*v(vdd)*(1 + tanh(v(y)/edge))
rfb fbi fb 100

.ends vcodiv
