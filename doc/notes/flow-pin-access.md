# Pin access on abutting cells

## What failed

With the placement packed as the stock flow leaves it, global routing of the logic (about 44,000
instances with the tap cells, gates-only synthesis) spent over 15 minutes in the router's pin access
on one core and had finished 10,000 of about 37,000 groups when we stopped it. The whole flow is meant
to take less time than that.

## Cause

Before global routing the flow runs the detailed router's pin access, which picks an access point for
every pin of every instance. Instances that touch in a row form a group, and within a group the
router checks design rules between each pair of neighbours for every pair of their access patterns.
In a packed row nearly every cell touches the next, so almost every cell costs those checks.

## Fix

CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 keeps one empty site on each side of every cell, so a group is
one cell (or a cell beside a tap cell) and no pair is checked. Pin access then took 163 s in global
routing on one core (32,000 cells with the Booth synthesis), and the router runs it again at the start
of detailed routing for about 3 minutes. The padding widens every cell by two sites in the placement,
which the 40% utilisation leaves room for, and global routing had no overflow on any layer.
