* Series matching inductor. Placeholder estimate that resonates 370 fF at 868 MHz, not yet written
* by the tuning run.
.param l_match=90.9n
