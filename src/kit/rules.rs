//! Layout rules of SG13G2 used by the device generators, in nm.
//! Source: SG13G2 Layout Rules Rev. 0.4 (the kit's layout-rules document); each constant
//! names its rule.
