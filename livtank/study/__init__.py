"""The core study: kit parts per corner, measured by the benches in benches/study."""
