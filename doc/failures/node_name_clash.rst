Ground buffer bias on a half-unit node
======================================

In the first cc_core the steered top half-unit and the ground buffer's bias output were both named gb. The half-unit's current went to the buffer instead of M1, M1 was starved, and Rx read 14.6 kohm instead of about 5.5 kohm. The internal nodes were renamed (ta, tb, ba, bb). The conveyor bench now prints Rx against bias, which shows such a slip at once.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.
