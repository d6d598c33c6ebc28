# Via1 on the pass device's contact columns

The generator draws each source and drain contact column as 0.23 um of metal1. In the first build the source and drain straps put 0.26 um wide via1 areas straight on these columns, and Magic's DRC of that build reported 3944 errors "Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)" at the ends of each via, where the column was narrower than the via.

The script now widens each column to 0.26 um over the via's band and 0.1 um beyond both ends before it paints the via, which gives the extra enclosure along the column. The same is done on the ring's right side, where VIN is tied to the n-tap. The next build had no Magic DRC errors.
