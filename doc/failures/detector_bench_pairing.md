# Detector bench paired fb_pd with the following reference edge

With fb_pd leading by 0.3 T, the first fb_pd edge came 25 to 150 ps after pd_reset_n rose, before its flip-flop had armed. The detector then paired every fb_pd edge with the following ref_pd edge, so dn carried only the overlap and the bench reported 52 ps as the dn limit at ss.

Fix: the first reference edge comes 800 ps after reset release, so the earliest fb_pd edge arrives at least 425 ps after it.
