"""Command benches run by signoff, with their edge arithmetic, lock search and lock start table."""
