//! Device generators (filled in by the generators' work).
