"""Production-test arithmetic and stimulus for diverserailfilter."""
