"""The regression watch: baseline vs candidate results compared per arc, header, pin, leakage and
fingerprint (diff), and planted faults that the diff must catch (fault)."""
