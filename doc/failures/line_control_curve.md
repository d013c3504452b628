# Line tuning crammed into 0.25 to 0.4 V

A series-limiter control branch gave an S-shaped delay curve that was flat from vmid upward, so the pump's compliance range was mostly wasted.

Fix: a differential pair centred on vmid steers a tail current on top of a fixed floor current.
