"""revramp: scripts, measurements and production trim of the revramp ADC macro."""
