# Magic asks 1.34 um between a MIM and any other m3

The first Cf array drew its VSS spine for the dummy ring 0.7 um from the
MIM edges of the left dummy column. The KLayout deck passed it (its capm.11
asks 0.5 um of m3 that does not touch a MIM), but Magic's full rules gave 130
errors "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)". The same
rule flagged the m3 drops of the bottom plates where they came within
1.34 um of the MIM of the row below.

Every m3 that is not part of a bottom plate now keeps 1.34 um from every MIM
edge: the VSS spine stands 2 um outside the array, and the gaps between MIM
rows are sized so that the m3 drops and buses clear the MIM above and below
by 1.34 um. m3 that is drawn onto a bottom plate itself is not flagged.
