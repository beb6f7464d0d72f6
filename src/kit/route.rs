//! Numbers of the block router (Metal2 columns, Metal3 tracks), in nm.
//! Source: SG13G2 Layout Rules Rev. 0.4, sections Metal(n) and Via(n).

/// V1.a / Vn.a: Via1 and Via2 are squares of exactly 190 nm.
pub const VIA: i64 = 190;
/// Pad around a via on Metal2 and Metal3: 50 nm each side, which meets the endcap
/// enclosure Mn.c1 / Vn.c1 (50 nm) in both directions.
pub const VIA_PAD: i64 = VIA + 2 * 50;
/// Length of the Metal2 and Metal3 pads of a via stack that lifts a landing to Metal4:
/// Mn.d (0.144 um^2) at VIA_PAD wide needs 497 nm.
pub const STACK_PAD_LEN: i64 = 500;
/// Metal2 column width: above Mn.a (200 nm) and as wide as a via pad.
pub const COLUMN_W: i64 = 300;
/// Least distance between two Metal2 column centres: COLUMN_W plus Mn.b (210 nm), rounded up.
pub const COLUMN_PITCH: i64 = 520;
/// Metal3 track width: above Mn.a (200 nm).
pub const TRACK_W: i64 = 400;
/// Track pitch: TRACK_W plus more than Mn.b (210 nm) and Mn.e (240 nm, a line wider than 300 nm).
pub const TRACK_PITCH: i64 = 800;
/// Clearance between the tallest cell of a row and the first track's edge, and between
/// the last track and the row above.
pub const CHANNEL_GAP: i64 = 1000;
/// Least length of a Metal3 track, so that a lone pin still has area (Mn.d: 0.144 um^2)
/// and room for its label.
pub const TRACK_MIN_LEN: i64 = 2000;
/// Mn.b: least Metal2 or Metal3 space, kept between a column and any Metal2 of a cell.
pub const METAL_SPACE: i64 = 210;
/// Step and number of tries when the upper row is moved right to clear the lower row's
/// columns (a bound by count: 400 steps of 130 nm, 52 um at most).
pub const UPPER_STEP: i64 = 130;
pub const UPPER_TRIES: i64 = 400;

/// Metal3 track of a mirror array, one per group in a row of fingers: as wide as a Metal2
/// column, so it holds a via pad; 0.3 um keeps it under the 0.39 um of Mn.e.
pub const ARRAY_TRACK_W: i64 = COLUMN_W;
/// Pitch of an array's tracks: ARRAY_TRACK_W plus Mn.b (210 nm), rounded up.
pub const ARRAY_TRACK_PITCH: i64 = COLUMN_PITCH;
/// Least rise of a drain stub from its Via1 to its Via2: a stub COLUMN_W wide and
/// VIA_PAD + 200 nm long holds Mn.d (0.147 um^2), and the two vias do not stack.
pub const STUB_MIN_RISE: i64 = 200;
