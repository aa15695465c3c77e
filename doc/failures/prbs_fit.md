# PRBS-fitted even/odd with too short a history

The first fit of even/odd over the lane's PRBS crossings took the intersymbol interference from the two bits before each boundary and the one after it. Read on the ten lane runs of the clean-clone run of commit b84b1e2, it left an rms residual of 4.1 to 5.7 ps, and its standard error (2.2 to 3.1 ps) was as large as the figures it was meant to separate. The channel's tail reaches further back than two bits. With four bits before the boundary the figure moved by 1.8 to 2.5 ps, and with six by a further 0.1 to 0.2 ps, while the residual fell to 1.5 to 2.3 ps and the standard error to 0.9 to 1.3 ps. The fit now takes six bits before the boundary, the most that PRBS7 lets it tell apart (seven lose rank). A known-answer test with ISI six bits back and a test through a first-order low pass keep the case.
